# Lofas

Lofas is a second-order switched-capacitor delta-sigma modulator on IHP SG13G2 for the phase-current and vibration channels of a motor-drive chip. It samples at 20 MS/s with an oversampling ratio of 16 (625 kHz band), quantizes with seven comparators (3 bits, 8 levels) and feeds back through a 7-unit capacitor DAC whose units are chosen by pseudo data-weighted averaging. It runs from 1.08 to 1.32 V over -40 to 105 C, with bench references of 0.24 and 0.84 V, so full scale is 1.2 Vpp differential.

This is the first cut: every analog block is transistors and the logic runs in the loop, but nothing is drawn yet and the real-number model is not built. What is still missing or unmet is listed in `signoff/pending`, which CI prints.

## Block diagram

```
            lofas_clk: ck1 ck1d ck2 ck2d -> p1 p1d p2 p2d and complements
 inp ──┐
 inn ──┴─ lofas_boot ─ Cs ─┐                        ┌────────────── th0..th6 ──► logic
                           ▼                        │
                 lofas_int1 (CDS, OTA1, CF1, Cp) ─ x1 ─ lofas_int2 (OTA2) ─ y ─ lofas_quant
                           ▲     ▲ -r y (Cr)                                      (7 x lofas_cmp,
                           │     └─────────────────────────── y                    lofas_ladder)
                 lofas_dac (7 + 7 Cu) ◄── lofas_dacdrv ◄── sel0..sel6 ◄── rtl/lofas_dwa.sv
 lofas_bias: nbias ncas pbias pcas, vcmi from the references
```

The loop is two delaying integrators with a feed-forward Ck from x1 into the second integrator and a small resonator Cr from y back into the first:

    x1[n+1] = x1[n] + b1 u[n] - a1 v[n] - r y[n]
    y[n+1]  = y[n] + c2 x1[n] + k (x1[n+1] - x1[n])
    v[n+1]  = Q(y[n+1] / g)

with a1 = 0.5, b1 = 0.5065, r = 0.0129, c2 = 1, k = 2 and g = 0.5. The first integrator uses correlated double sampling: its summing nodes stay on the amplifier in both phases, and in p1 the amplifier is closed through the hold capacitor Cp while x1 rests on Cx.

| Cell | Function |
|---|---|
| lofas | analog core |
| lofas_clk | buffers the four bench phases and makes their complements |
| lofas_bias | constant-gm bias with start-up; vcmi (0.263 V) from the references |
| lofas_boot | NMOS bootstrapped input switch, one per side |
| lofas_int1 | first integrator: Cs, CF1, Cp, Cx, Cr, DAC reference switches |
| lofas_ota1, lofas_cmfb1 | current-mirror OTA with PMOS inputs, switched-capacitor CMFB |
| lofas_dac, lofas_dacdrv | 7 + 7 unit cap_cmim with dummies; 28 separate gate lines |
| lofas_int2 | second integrator: CF2, C2, Ck |
| lofas_ota2, lofas_cmfb2 | scaled copies of OTA1 and its CMFB |
| lofas_quant, lofas_cmp, lofas_ladder | flash quantizer: sampled references in series with y, rppd-loaded preamp, StrongARM latch, SR latch |
| rtl/lofas_dwa.sv | pseudo-DWA pointer logic, run in ngspice through d_cosim with Verilator |

## Results

Every figure below is from the schematic (no block is drawn yet), with estimated wire loads, and comes from `make test` on a clean clone of commit 2f52422 (2026-12-19), which ran `signoff run signoff/lofas.toml` at the typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 105 C) corners.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| main_typical, main_corners: mean error at dc_in = +0.5 / -0.5 (FS) | at most 0.03 | 0 / 0.0045 | 0 / 0.0045 | 0 / 0 | met |
| power (mW) | at most 2.5, typical only | 1.338 | 0.718 | 2.459 | met |
| ota1_dm_pm (deg), smaller of p1 and p2 | at least 55 | 69.6 | 75.4 | 64.2 | met |
| ota1_cm_pm (deg) | at least 45 | 81.1 | 82.9 | 84.9 | met |
| ota2_dm_pm (deg), smaller of p1 and p2 | at least 55 | 78.1 | 73.5 | 72.9 | met |
| ota2_cm_pm (deg) | at least 45 | 78.6 | 82.8 | 83.1 | met |
| int1_settling (ns) | at most 20 | 13.9 | 21.4 | 8.2 | unmet at slow, pending |
| bias_startup (ns), 10 ns / 100 us ramp | at most 2000 | 150 / 0 | 251 / 725 | 101 / 0 | met |
| sampler_thd (dB), 0.85 Vpp | at most -76 | -82.4 | -86.3 | -102.3 | met |
| sampler_stress, 1.2 Vpp | at most 1.0 | 1.0030 | 1.0039 | 1.0022 | unmet, pending |
| quantizer_decisions, 30 mismatch samples | at least 14, slow only | | 14 in every sample | | met |
| quantizer_cm (own row), ycm = 0.49 / 0.59 V | at least 14 | 14 / 14 | 14 / 14 | 14 / 14 | met |

The power column at slow and fast is printed by the same runs and is not judged there. The summing nodes of the first integrator sit at 0.292, 0.326 and 0.277 V (typical, slow, fast) with 0.48, 0.25 and 0.70 V across the input tail (int1_step, after 23 cycles). The model rows (model_sndr, model_sfdr, model_agreement, dwa_tones) and the logic and flow rows are not built yet.

Run times of that run, with eight runs at a time on eight cores, from the run folders' file times (wall-clock minutes, an estimate of CPU minutes):

| Bench | Runs | Longest run (min) | All runs (min) |
|---|---|---|---|
| modulator | 6 | 13.4 | 79.3 |
| quantizer | 36 | 1.0 | 29.1 |
| sampler | 6 | 2.2 | 12.5 |
| int1_step | 3 | 4.5 | 12.9 |
| bias_start | 6 | 0.2 | 0.9 |
| ota1_loop, ota2_loop | 6 | 0.1 | 0.3 |

The runs add up to 135 minutes, and the spec check took 17 minutes of wall time. A modulator run takes 13.4 minutes against a goal of 10, and int1_step 4.5 against 2, because it runs 23 cycles to reach the clocked steady state.

In the 30 mismatch samples the smallest preamp output at 15 mV was 46.9 to 68.8 mV, and the largest comparator offset of a sample, estimated from the preamp outputs at +-15 mV, was 1.7 to 5.9 mV. The offset sigma of single comparators, from the same estimate, reaches 2.4 mV against the 2 mV that the in-band harmonics budget assumes, which the model rows will have to show.

## Use

The project needs the `signoff` command, which judges every row against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows are pending it ends SIGNOFF OPEN. It also needs ngspice 45 with XSPICE, Verilator, g++, Tcl with tcllib, and the IHP SG13G2 PDK under `PDK_ROOT`.

    make sim     # builds the logic for d_cosim and simulates the modulator at typical, dc_in = +-0.5
    make test    # the Tcl measurement tests, then the whole sign-off run

`.ci/run` installs the Debian packages it uses and calls `make test`. A whole run takes long and is best started in the background. `signoff sim signoff/lofas.toml BENCH --corner slow` runs one bench at one corner while designing.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice decks, one per bench |
| scripts/ | Tcl measurements (mean code, THD) and the modulator bench's runner |
| rtl/ | the logic, its d_cosim wrapper and shim |
| tests/ | tcltest files for the measurements; tests/cases holds their inputs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
