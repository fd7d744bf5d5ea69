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

Every figure below is from the schematic (no block is drawn yet), with estimated wire loads. RESULTS_TABLE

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
