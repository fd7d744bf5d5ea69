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

The four drawn leaves are built by `make layout` from one Magic script each (layout/), from the kit's device generators, and the GDS is never committed. Each passes the kit's DRC deck and LVS in its own configuration (signoff/NAME.toml) and is extracted with capacitance only. The first amplifier's netlist is the project's own (`make layout` runs scripts/extract.tcl on its GDS into build/extracted/): Magic extracts the flattened layout with every wiring capacitor, as for the others, and merges the parallel fingers of each device into one instance with m, which takes the amplifier from 194 devices to 17. The first 10 cycles of the modulator at typical, run side by side on both netlists, took 92 s of analysis against 117 s. signoff checks that this netlist matches the schematic and holds Magic's capacitance, and in its own configuration it gave the same phase margins as signoff's extraction to 1e-4 degree.

| Leaf | Area (um2) | Wiring (fF) | Matching |
|---|---|---|---|
| lofas_ota1 | 4728 | 443 | input pair ABBA in its own n-well, mirror common-centroid in one row, cascode and load pairs ABBA, a shorted dummy at each row's ends |
| lofas_cmfb1 | 2045 | 228 | the two sense capacitors either side of cmfb |
| lofas_boot | 2180 | 118 | each device in its own guard ring |
| lofas_dac | 7094 | 181 | 3 x 5 core, each side's seven units centred exactly, dummy at the centre and a ring of 20 dummies on vss |

The pictures in doc/layout are made by scripts/layout_png.py.

## Results

The figures below come from the sign-off run `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of commit 8520605, beside ../shared, with nothing else running on the machine. Each figure is marked by the netlist it was simulated on: "extracted" where the row's deck contains a drawn leaf (all rows but the quantizer's), "schematic" otherwise. The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 105 C).

| Row | Limit | Typical | Slow | Fast | Netlist | Status |
|---|---|---|---|---|---|---|
| main_typical, main_corners: mean error at dc_in = +0.5 / -0.5 (FS) | at most 0.03 | 0.0045 / 0.0045 | 0 / 0.0045 | 0 / 0 | extracted | met |
| power (mW) | at most 2.5, typical only | 1.790 | 0.977 | 3.245 | extracted | met |
| ota1_dm_pm (deg), smaller of p1 and p2 | at least 55 | 67.6 | 64.3 | 63.0 | extracted | met |
| ota1_cm_pm (deg) | at least 45 | 83.0 | 84.9 | 85.1 | extracted | met |
| ota2_dm_pm (deg) | at least 55 | 79.7 | 83.8 | 76.3 | extracted | met |
| ota2_cm_pm (deg) | at least 45 | 81.5 | 81.2 | 82.7 | extracted | met |
| int1_settling (ns), settled value | at most 20 | 10.1 | 18.9 | 6.5 | extracted | met |
| bias_startup (ns), 10 ns / 100 us ramp | at most 2000 | 188 / 0 | 314 / 736 | 126 / 0 | extracted | met |
| sampler_thd (dB), 0.85 Vpp | at most -76 | -85.7 | -85.7 | -104.2 | extracted | met |
| sampler_stress, 1.2 Vpp | at most 1.0 | 1.0059 | 1.0057 | 1.0083 | extracted | out of reach, pending |
| quantizer_decisions, 30 mismatch samples | at least 14, slow only | | 14 in every sample | | schematic | met |
| quantizer_cm (own row), ycm = 0.49 / 0.59 V | at least 14 | 14 / 14 | 14 / 14 | 14 / 14 | schematic | met |
| coefficient_a1 (%), worse end | at most 5 | 0.55 | 0.21 | 0.25 | extracted | met |
| coefficient_a1_ends (%) | at most 1 | 0.26 | 0.27 | 0.35 | extracted | met |
| coefficient_b1 (%) | at most 5 | 0.16 | 0.31 | 0.32 | extracted | met |
| coefficient_b1_ends (%) | at most 1 | 0.11 | 0.18 | 0.35 | extracted | met |
| coefficient_r (%) | at most 5 | 1.60 | 0.68 | 0.23 | extracted | met |
| coefficient_r_ends (%), with the bench's uncertainty | at most 1 | 0.54 (0.08) | 0.32 (0.85) | 0.25 (0.21) | extracted | met |
| coefficient_c2 (%) | at most 5 | 1.79 | 0.76 | 3.17 | extracted | met |
| coefficient_c2_ends (%) | at most 1 | 0.13 | 0.16 | 0.80 | extracted | met |
| coefficient_k (%) | at most 5 | 1.56 | 1.36 | 2.78 | extracted | met |
| coefficient_k_ends (%) | at most 1 | 0.01 | 0.14 | 0.01 | extracted | met |

The modulator bench's mean error carries the uncertainty of its loose tolerances: with ngspice's default tolerances the mean at +0.5 and typical is 0.50000 instead of 0.49554 (design review D7, doc/notes.rst).

The drawn leaves' own configurations, each on its extracted leaf with the other cells as schematics, gave in the same sign-off run:

| Configuration | Row | Typical | Slow | Fast | Verdict |
|---|---|---|---|---|---|
| lofas_ota1 | dm_pm (deg) | 66.8 | 63.8 | 62.2 | SIGNOFF PASS |
| lofas_cmfb1 | cm_pm (deg) | 83.0 | 84.5 | 85.4 | SIGNOFF PASS, with the planted layout fault caught by LVS |
| lofas_boot | thd (dB) | -85.7 | -85.7 | -104.2 | SIGNOFF PASS |
| lofas_dac | settling (ns) | 10.2 | 18.4 | 7.3 | SIGNOFF PASS |

The sampler bench also prints the largest gate-bulk and drain-bulk voltages over the supply, which the stress row does not count: 1.54, 1.65 and 1.46 (gate-bulk, 1.2 Vpp, typical, slow, fast), with the cascode's drain junction at the same value. Under inversion the channel screens the gate oxide from the bulk.

The coefficients bench first runs six warm-up cycles and reads x1 and y, then plans the main record from that state and runs it again from the same start. y is moved to +0.5, 0 and -0.5 of full scale and held there for six cycles each, under the same codes and, but for r y, the same inputs, so that comparing each cycle of the outer holds with the same cycle of the zero hold leaves r y alone. Ten cycles of seeded random codes follow. a1, b1, c2 and k are fitted over the record with a leak and an offset term in each equation, and each coefficient is split at the sign of its own signal. r_ends_uncertainty_pct is a jackknife over the compared cycles. Cr samples y through 2/4 um gates: at 0.5/1 um they left r 1.35% apart between y's ends at slow (doc/notes.rst).

The first integrator's settling at slow took six recorded attempts (doc/attempts, int1_settling_1 to _6). The slow tail came from a single common-mode tie on Cs's bottom plates, and the main settling then needed half as much current again in OTA1.

### Crossed corners

Each block's shortest bench ran once, outside CI, at the nine crossed corners of corners/crossed.toml (`make crossed`), and doc/crossed_corners.rst holds the 99 rows. The int1_step, ota1_loop and ota2_loop runs were made on commit f06a299, after the changes to the first integrator and OTA1's own extraction. The bias runs were made on commit 6c0a5a4, whose bias cell and bench are unchanged since, the quantizer runs on the same bench, and the sampler runs earlier on the same cell and bench, unchanged since commit 4ece17d. sampler_stress misses at every crossed corner, as at the locked ones (1.0040 to 1.0151), and is listed in signoff/pending. Everything else holds: int1_settling reads 7.4 to 13.0 ns, and ota1_dm_pm 58.1 degrees at ss, 1.08 V and -40 C with the fast passives (51.6 before the p1-only load) and 63.1 to 68.7 at the other eight.

### Comparator offsets

The 30 mismatch samples at slow of quantizer_decisions (the same sign-off run) find each comparator's trip point through the latch, to 0.25 mV. Every sample decided all 14 inputs correctly. The smallest preamp output at 15 mV was 49.3 to 67.4 mV, and the largest offset of a sample 1.1 to 5.4 mV. `tclsh scripts/offset_sigma.tcl build/signoff/lofas/spec/quantizer/slow_sample_*/post.log` gives:

| Comparator | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| mean (mV) | 0.08 | -0.42 | -0.54 | 0.01 | -0.23 | 0.73 | 0.43 |
| sigma (mV) | 1.39 | 1.41 | 1.43 | 1.91 | 1.26 | 1.61 | 1.33 |

### Run times

The sign-off run above took 41.7 minutes of wall time, from 22:24:37 to 23:06:19, for the five configurations side by side on the eight cores. `make signoff` prints the CPU time of every sign-off run, which the shell takes from the kernel's count for its finished child processes: 268.0 minutes user and 1.4 system, 269.4 CPU minutes in all. The previous sign-off run, on commit 053edec, took 57 minutes of wall time.

The split by bench below is an estimate from each run folder's file times, where a run that shared the eight cores with n others is counted at 8/n of its wall time. Over the whole run it adds up to 266.4 minutes, against the 269.4 measured.

| Configuration, bench | Runs | Longest run, wall (min) | All runs, wall (min) | All runs, CPU estimate (min) |
|---|---|---|---|---|
| lofas, modulator | 6 | 23.0 | 135.2 | 107.8 |
| lofas, sampler | 6 | 6.7 | 33.7 | 33.6 |
| lofas, coefficients | 3 | 11.2 | 32.6 | 32.6 |
| lofas, quantizer | 36 | 1.0 | 30.7 | 30.7 |
| lofas_boot, sampler | 3 | 11.5 | 33.8 | 20.1 |
| lofas, int1_step | 3 | 9.6 | 25.0 | 19.2 |
| lofas_dac, int1_step | 3 | 9.1 | 26.8 | 15.0 |
| lofas, ota1_loop and ota2_loop | 6 | 1.6 | 7.0 | 3.7 |
| lofas_ota1 and lofas_cmfb1, ota1_loop | 6 | 1.1 | 6.0 | 2.7 |
| lofas, bias_start | 6 | 0.2 | 1.0 | 1.0 |

Both goals are still missed: 30 minutes of wall time on 8 cores, and 200 CPU minutes for the whole run. The modulator takes about 18 CPU minutes a run. Its expanded deck holds 769 MOS devices (ngspice's `listing e` at typical), against the plan's budget of 500 devices, and the seven comparators alone are 343 of them. A PSP device costs about 12 us a Newton iteration. The first amplifier's own extraction (Layout) took about a fifth off a modulator run (92 against 117 s of analysis for its first 10 cycles); its effect on the other decks was not measured apart. The coefficients runs were started last, about 29 minutes into the run, and set its end.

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
