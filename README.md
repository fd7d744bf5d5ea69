# Lofas

Lofas is a second-order switched-capacitor delta-sigma modulator on IHP SG13G2 for the phase-current and vibration channels of a motor-drive chip. It samples at 20 MS/s with an oversampling ratio of 16 (625 kHz band), quantizes with seven comparators (3 bits, 8 levels) and feeds back through a 7-unit capacitor DAC whose units are chosen by pseudo data-weighted averaging. It runs from 1.08 to 1.32 V over -40 to 105 C, with bench references of 0.24 and 0.84 V, so full scale is 1.2 Vpp differential.

Every analog block is transistors, the logic runs in the loop, and the first integrator's four leaves (lofas_ota1, lofas_cmfb1, lofas_boot, lofas_dac) are drawn and simulated from their extracted netlists in every row. The real-number model, the logic's own bench and its flow are not built yet. What is still missing or unmet is listed in `signoff/pending`, which CI prints.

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
 lofas_bias: nbias ncas pbias pcas, vcmi and vcmo from the references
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
| lofas_bias | constant-gm bias with start-up; vcmi (0.263 V) and vcmo (0.5 V) from the references |
| lofas_boot | NMOS bootstrapped input switch, one per side (drawn) |
| lofas_int1 | first integrator: Cs, CF1, Cp, Cx, Cr, DAC reference switches; the amplifier's inputs and common-mode gate are ports of their own, joined by the parent |
| lofas_ota1, lofas_cmfb1 | current-mirror OTA with PMOS inputs, switched-capacitor CMFB (both drawn) |
| lofas_dac, lofas_dacdrv | 7 + 7 unit cap_cmim, common-centroid in a ring of dummies (drawn); 28 separate gate lines |
| lofas_int2 | second integrator: CF2, C2, Ck |
| lofas_ota2, lofas_cmfb2 | scaled copies of OTA1 and its CMFB |
| lofas_quant, lofas_cmp, lofas_ladder | flash quantizer: sampled references in series with y, rppd-loaded preamp, track-and-latch, SR latch |
| lofas_tgate | the transmission gate of every switch pair, with a finger count |
| rtl/lofas_dwa.sv | pseudo-DWA pointer logic, run in ngspice through d_cosim with Verilator |

Every wide transmission gate in the signal path is drawn in NMOS fingers of 5 um or less, with PMOS fingers twice that. At slow (ss, 1.08 V, -40 C) a gate's resistance peaks at a level that moves with its finger width, and eight such fingers keep a 40/80 um gate under 1.8 kohm from 0.3 to 0.8 V.

## Layout

The four drawn leaves are built by `make layout` from one Magic script each (layout/), from the kit's device generators, and the GDS is never committed. Each passes the kit's DRC deck and LVS in its own configuration (signoff/NAME.toml) and is extracted with capacitance only.

| Leaf | Area (um2) | Wiring (fF) | Matching |
|---|---|---|---|
| lofas_ota1 | 4728 | 443 | input pair ABBA in its own n-well, mirror common-centroid in one row, cascode and load pairs ABBA, a shorted dummy at each row's ends |
| lofas_cmfb1 | 2045 | 228 | the two sense capacitors either side of cmfb |
| lofas_boot | 2180 | 118 | each device in its own guard ring |
| lofas_dac | 7094 | 181 | 3 x 5 core, each side's seven units centred exactly, dummy at the centre and a ring of 20 dummies on vss |

The pictures in doc/layout are made by scripts/layout_png.py.

## Results

The figures below come from two runs on the same circuit. The sign-off run is `bash .ci/run` in a fresh clone of commit 145f2d1, with other simulations sharing the machine. Every row but the modulator's was judged there. Its modulator runs hit the bench's 30-minute time-out (now 60), so the modulator figures come from `signoff sim signoff/lofas.toml modulator --corner C --at dc_in=0.5,-0.5` in the work tree of commit d605939, whose cells and benches are those of 145f2d1. Each figure is marked by the netlist it was simulated on: "extracted" where the row's deck contains a drawn leaf (all rows but the quantizer's), "schematic" otherwise. The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 105 C).

| Row | Limit | Typical | Slow | Fast | Netlist | Status |
|---|---|---|---|---|---|---|
| main_typical, main_corners: mean error at dc_in = +0.5 / -0.5 (FS) | at most 0.03 | 0 / 0 | 0.0045 / 0 | 0.0045 / 0 | extracted | met |
| power (mW) | at most 2.5, typical only | 1.490 | 0.832 | 2.668 | extracted | met |
| ota1_dm_pm (deg), smaller of p1 and p2 | at least 55 | 67.8 | 65.0 | 62.8 | extracted | met |
| ota1_cm_pm (deg) | at least 45 | 82.5 | 83.5 | 83.6 | extracted | met |
| ota2_dm_pm (deg) | at least 55 | 80.4 | 81.7 | 76.4 | extracted | met |
| ota2_cm_pm (deg) | at least 45 | 81.4 | 80.1 | 82.5 | extracted | met |
| int1_settling (ns), settled value | at most 20 | 13.4 | 42.7 | 8.0 | extracted | unmet at slow, pending |
| bias_startup (ns), 10 ns / 100 us ramp | at most 2000 | 145 / 0 | 244 / 725 | 98 / 0 | extracted | met |
| sampler_thd (dB), 0.85 Vpp | at most -76 | -85.7 | -85.7 | -104.2 | extracted | met |
| sampler_stress, 1.2 Vpp | at most 1.0 | 1.0059 | 1.0057 | 1.0083 | extracted | out of reach, pending |
| quantizer_decisions, 30 mismatch samples | at least 14, slow only | | 14 in every sample | | schematic | met |
| quantizer_cm (own row), ycm = 0.49 / 0.59 V | at least 14 | 14 / 14 | 14 / 14 | 14 / 14 | schematic | met |
| coefficient_a1 (%), worse end | at most 5 | 0.89 | 0.66 | 2.78 | extracted | met |
| coefficient_a1_ends (%) | at most 1 | 0.16 | 0.05 | 2.27 | extracted | unmet at fast, pending |
| coefficient_b1 (%) | at most 5 | 0.73 | 0.26 | 3.24 | extracted | met |
| coefficient_b1_ends (%) | at most 1 | 0.74 | 0.38 | 3.13 | extracted | unmet at fast, pending |
| coefficient_r (%) | at most 5 | 61 | 29 | 142 | extracted | unmet, pending |
| coefficient_r_ends (%) | at most 1 | 58 | 1.1 | 268 | extracted | unmet, pending |
| coefficient_c2 (%) | at most 5 | 3.73 | 0.55 | 3.36 | extracted | met |
| coefficient_c2_ends (%) | at most 1 | 0.42 | 0.03 | 0.42 | extracted | met |
| coefficient_k (%) | at most 5 | 1.56 | 2.21 | 4.43 | extracted | met |
| coefficient_k_ends (%) | at most 1 | 0.24 | 0.40 | 0.04 | extracted | met |

The drawn leaves' own configurations, each on its extracted leaf with the other cells as schematics, gave in the same sign-off run:

| Configuration | Row | Typical | Slow | Fast | Verdict |
|---|---|---|---|---|---|
| lofas_ota1 | dm_pm (deg) | 66.9 | 64.4 | 61.8 | SIGNOFF PASS |
| lofas_cmfb1 | cm_pm (deg) | 82.4 | 83.1 | 83.8 | SIGNOFF PASS, with the planted layout fault caught by LVS |
| lofas_boot | thd (dB) | -85.7 | -85.7 | -104.2 | SIGNOFF PASS |
| lofas_dac | settling (ns) | 13.6 | 43.8 | 9.3 | SIGNOFF OPEN, settling pending at slow |

The sampler bench also prints the largest gate-bulk and drain-bulk voltages over the supply, which the stress row does not count: 1.54, 1.65 and 1.46 (gate-bulk, 1.2 Vpp, typical, slow, fast), with the cascode's drain junction at the same value. Under inversion the channel screens the gate oxide from the bulk.

The coefficients are fitted from one period of a 0.7 full-scale sine through both integrators, driven with the ideal loop's codes. The fit cannot resolve r, whose term moves x1 by under 0.008 of full scale a cycle, and the ends of a1 and b1 differ by 2 to 3% at fast, whose cause is not found. The first integrator's slow settling at slow is recorded in doc/attempts (int1_settling_1 to _5), and the crossed corners are in doc/crossed_corners.rst.

### Comparator offsets

The 30 mismatch samples at slow of quantizer_decisions (the same sign-off run) find each comparator's trip point through the latch, to 0.25 mV. Every sample decided all 14 inputs correctly. The smallest preamp output at 15 mV was 49.3 to 67.5 mV, and the largest offset of a sample 1.1 to 5.4 mV. `tclsh scripts/offset_sigma.tcl build/signoff/lofas/spec/quantizer/slow_sample_*/post.log` gives:

| Comparator | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| mean (mV) | 0.08 | -0.42 | -0.54 | 0.01 | -0.23 | 0.73 | 0.43 |
| sigma (mV) | 1.39 | 1.41 | 1.43 | 1.91 | 1.27 | 1.61 | 1.33 |

### Run times

The sign-off run above took 57 minutes of wall time for the five configurations side by side, with up to 14 other simulations (the crossed corners and a tolerance run) sharing the eight cores, so these wall-clock minutes from the run folders' file times overstate the CPU time, by up to about three times. They are not a CPU count.

| Configuration, bench | Runs | Longest run (min) | All runs (min) |
|---|---|---|---|
| lofas, modulator | 6 | 30.0 (time-out) | 180 |
| lofas, int1_step | 3 | 20.1 | 47.5 |
| lofas, coefficients | 3 | 16.2 | 42.0 |
| lofas, sampler | 6 | 5.9 | 33.9 |
| lofas, quantizer | 36 | 1.1 | 32.4 |
| lofas, ota1_loop and ota2_loop | 6 | 3.7 | 16.2 |
| lofas, bias_start | 6 | 1.1 | 5.3 |
| lofas_dac, int1_step | 3 | 19.0 | 48.3 |
| lofas_boot, sampler | 3 | 20.8 | 61.6 |
| lofas_ota1 and lofas_cmfb1, ota1_loop | 6 | 3.1 | 13.3 |

The six modulator runs of that separate command ran side by side with two crossed-corner runs on the eight cores and took 19.9 to 21.1 minutes each, which is close to their CPU time. Both the 30-minute goal for CI on 8 cores and the 200 CPU-minute goal for the whole run are likely missed: the modulator bench alone, with the extracted leaves and the track-and-latch comparators, takes about 20 CPU minutes a run.


## Use

The project needs the `signoff` command, which judges every row against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows are pending it ends SIGNOFF OPEN. It also needs ngspice 45 with XSPICE, Verilator, g++, Tcl with tcllib, Magic, Netgen, KLayout with its Python module ($PYTHON_EXE), and the IHP SG13G2 PDK under `PDK_ROOT`.

    make sim        # builds the logic and the layouts, simulates the modulator at typical, dc_in = +-0.5
    make test       # the Tcl measurement tests, then every configuration in signoff/ side by side
    make crossed    # each block's shortest bench at the crossed corners, into doc/crossed_corners.rst
    make tolerance  # the modulator at typical with ngspice's default tolerances against the bench's, code by code

`.ci/run` installs the Debian packages it uses and calls `make test`. `signoff sim signoff/lofas.toml BENCH --corner slow` runs one bench at one corner while designing.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| layout/ | one Magic script per drawn leaf |
| benches/ | ngspice decks, one per bench |
| scripts/ | Tcl measurements and command benches, the crossed-corner and tolerance runs, the layout pictures |
| rtl/ | the logic, its d_cosim wrapper and shim |
| tests/ | tcltest files for the measurements, their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| corners/ | configurations for runs outside CI |
| doc/ | design review, design notes, the crossed-corner table, the records of attempts on unmet rows, layout pictures |
