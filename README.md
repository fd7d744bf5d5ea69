# Lofas

Lofas is a second-order switched-capacitor delta-sigma modulator on IHP SG13G2 for the phase-current and vibration channels of a motor-drive chip. It samples at 20 MS/s with an oversampling ratio of 16 (625 kHz band), quantizes with seven comparators (3 bits, 8 levels) and feeds back through a 7-unit capacitor DAC whose units are chosen by pseudo data-weighted averaging. It runs from 1.08 to 1.32 V over -40 to 105 C, with bench references of 0.24 and 0.84 V, so full scale is 1.2 Vpp differential.

Every analog block is transistors, the logic runs in the loop, and the first integrator's four leaves (lofas_ota1, lofas_cmfb1, lofas_boot, lofas_dac) are drawn and simulated from their extracted netlists in every row. A real-number SystemVerilog model (rtl/model) takes its parameters from short decks at each corner and mismatch draw and carries the spectra, the logic has its own self-checking bench and reset test, and it goes through the stock OpenROAD flow. doc/datasheet.rst is the IP's reference manual. What is still unmet is listed in `signoff/pending`, which CI prints.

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
| lofas_dac | 8513 | 257 | 3 x 5 core, each side's seven units centred exactly, dummy at the centre and a ring of 20 dummies on vss; vss Metal5 around every unit and under the top lines, each unit's route out through its own row gap |

The pictures in doc/layout are made by scripts/layout_png.py.

## Results

The figures below come from the sign-off run `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of commit 8520aef, beside ../shared, from 23:56:49 on 2026-12-21 to 00:25:12 on 2026-12-22 with nothing else on the machine, which exited 0. Each figure is marked by where it comes from: "extracted" where the row's deck holds a drawn leaf of the first integrator (every transistor row but the quantizer's, whose cells are schematics), "schematic" where it holds none, and "model" for the real-number model, whose parameters come from decks on the same netlists. The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 105 C). doc/datasheet.rst gives the same table for the IP's users.

| Row | Limit | Typical | Slow | Fast | From | Status |
|---|---|---|---|---|---|---|
| main_typical, main_corners: mean error at dc_in = +0.5 / -0.5 (FS) | at most 0.03 | 0.0045 / 0 | 0 / 0.0045 | 0.0045 / 0.0045 | extracted | met |
| power (mW) | at most 2.5, typical only | 2.385 | | | extracted | met |
| ota1_dm_pm (deg), smaller of p1 and p2 | at least 55 | 68.1 | 64.3 | 63.9 | extracted | met |
| ota1_cm_pm (deg) | at least 45 | 81.7 | 83.7 | 83.4 | extracted | met |
| ota2_dm_pm (deg), lofas_quant on y | at least 55 | 76.5 | 76.9 | 73.0 | extracted | met |
| ota2_cm_pm (deg), lofas_quant on y | at least 45 | 78.2 | 81.2 | 80.8 | extracted | met |
| int1_settling (ns), slower of the rising and falling step, lofas_quant on y | at most 20 | 10.3 | 18.9 | 11.2 | extracted | met |
| bias_startup (ns), 10 ns / 100 us ramp | at most 2000 | 269 / 0 | 449 / 756 | 181 / 0 | extracted | met |
| sampler_thd (dB), 0.85 Vpp | at most -76 | -85.6 | -85.7 | -102.5 | extracted | met |
| sampler_stress, 1.2 Vpp | at most 1.0 | 1.0063 | 1.0057 | 1.0083 | extracted | out of reach, pending |
| quantizer_decisions, 30 mismatch samples | at least 14, slow only | | 14 in every sample | | schematic | met |
| quantizer_cm (own row), ycm = 0.49 / 0.59 V | at least 14 | 14 / 14 | 14 / 14 | 14 / 14 | schematic | met |
| y_settling (own row), threshold steps | at most 0.2 | 0.009 | 0.161 | 0.0014 | extracted | met, from an unsettled start (pending) |
| coefficient_a1 / _ends (%) | at most 5 / 1 | 0.40 / 0.05 | 0.27 / 0.00 | 0.11 / 0.11 | extracted | met |
| coefficient_b1 / _ends (%) | at most 5 / 1 | 0.20 / 0.14 | 0.45 / 0.25 | 0.25 / 0.39 | extracted | met |
| coefficient_r / _ends (%) | at most 5 / 1 | 0.39 / 0.10 | 1.31 / 0.37 | 0.44 / 0.06 | extracted | met |
| coefficient_c2 / _ends (%) | at most 5 / 1 | 3.51 / 0.09 | 3.03 / 0.09 | 3.40 / 0.91 | extracted | met |
| coefficient_k / _ends (%) | at most 5 / 1 | 0.44 / 0.04 | 1.40 / 0.06 | 1.39 / 0.04 | extracted | met |
| model_sndr (dB), two mismatch draws | at least 62 | 65.97, 66.14 | 65.61, 65.53 | 65.76, 65.68 | model | met |
| model_sndr_nominal (own row, dB) | at least 62 | 66.06 | | | model | met |
| model_sfdr (dB) | at least 72 | 86.52, 87.66 | 83.19, 81.79 | 86.06, 86.32 | model | met |
| dwa_tones (dB), stretch | at least 10 | 1.74, -0.52 | -2.35, -0.32 | -0.75, -0.40 | model | missed, gates nothing |
| model_agreement (LSB), dc_in = +0.5 / -0.5 | at most 0.5 | 0 / 0 | 0 / 0.016 | 0.016 / 0 | model and extracted | met |
| logic_bench, logic_cycles, logic_reset | 0, at least 10000, 0 | 0, 40000, 0 | | | RTL | met |
| flow_setup, flow_hold (ns), slow and fast Liberty | at least 0 | 2.099, 0.204 | | | routed | met |
| flow_latch_to_dac (ns) | at most 5 | 2.902 | | | routed | met |
| flow_route, flow_antenna | 0 | 0, 0 | | | routed | met |

All four planted faults were caught in the same run: the comparator's swapped reference by quantizer_cm, the open via in lofas_cmfb1's layout by LVS, the dropped end-around carry in rtl/lofas_dwa.sv by logic_bench, and Cr drawn at four times its area by model_sndr_nominal. signoff noted no operating point reached through ngspice's transient fallback, but the command benches' own logs show that the coefficients bench at slow and the second part of the model's capacitor deck at typical take their operating point from it ("Transient op" in their logs).

The drawn leaves' own configurations, each on its extracted leaf with the other cells as schematics, gave in the same sign-off run:

| Configuration | Row | Typical | Slow | Fast | Verdict |
|---|---|---|---|---|---|
| lofas_ota1 | dm_pm (deg) | 67.3 | 63.7 | 62.9 | SIGNOFF PASS |
| lofas_cmfb1 | cm_pm (deg) | 81.6 | 83.3 | 83.5 | SIGNOFF PASS, with the planted layout fault caught by LVS |
| lofas_boot | thd (dB) | -85.6 | -85.7 | -102.5 | SIGNOFF PASS |
| lofas_dac | settling (ns) | 10.2 | 18.2 | 11.0 | SIGNOFF PASS |

int1_step loads y with lofas_quant as the core does, holds p1 through its idle periods and starts with code 5, so x1 swings about zero and y stays in its range. It then holds two p2 phases for 150 ns each, code 0 after code 7 (x1 rising) and code 7 after code 0 (x1 falling), and its figure is the slower of the two (doc/notes.rst). In the sign-off run the rising and falling steps read 10.1 and 10.3 ns at typical, 18.1 and 18.9 ns at slow and 7.7 and 11.2 ns at fast, and 10.2, 18.2 and 11.0 ns (the slower) on the lofas_dac configuration.

The model's noise is an estimate from .noise (ngspice has no periodic noise analysis): 284 to 286 uV rms referred to the input at typical, against 88 uV rms of kT/C of Cs (both sides), because each phase's switch and amplifier networks are integrated in full. The model's SNDR against input level and its spectra are in the datasheet. With the model of this build the tone passes at every level of the sweep down to -80 dBFS, where it reads -77.7 dBFS; the model before it, and the ideal loop equations without noise, settled below about -65 dBFS into a fixed alternation of two codes that carries none of the input (doc/notes.rst).

The sampler bench also prints the largest gate-bulk and drain-bulk voltages over the supply, which the stress row does not count: 1.54, 1.65 and 1.46 (gate-bulk, 1.2 Vpp, typical, slow, fast), with the cascode's drain junction at the same value. Under inversion the channel screens the gate oxide from the bulk.

The coefficients bench first runs six warm-up cycles and reads x1 and y, then plans the main record from that state and runs it again from the same start. y is moved to +0.5, 0 and -0.5 of full scale and held there for six cycles each, under the same codes and, but for r y, the same inputs, so that comparing each cycle of the outer holds with the same cycle of the zero hold leaves r y alone. Ten cycles of seeded random codes follow. y carries the quantizer's seven input stages (lofas_cmp_front), so it is read under the load that the latches see. a1, b1, c2 and k are fitted over the record with a leak and an offset term in each equation, and each coefficient is split at the sign of its own signal. r_ends_uncertainty_pct is a jackknife over the compared cycles. Cr samples y through 2/4 um gates: at 0.5/1 um they left r 1.35% apart between y's ends at slow (doc/notes.rst).

The first integrator's settling at slow took six recorded attempts (doc/attempts, int1_settling_1 to _6). The slow tail came from a single common-mode tie on Cs's bottom plates, and the main settling then needed half as much current again in OTA1. With the quantizer on y, the second integrator's summing-node tail reached x1 through Ck, and the output common mode's drift, fed by one-sided ties to vcmo, became a differential tail through the x1 gates. The second integrator is therefore at 0.6 of its first size, OTA2 runs a mirror ratio of 2.5 at the same supply current, every parked capacitor pair has matched ties, and the x1 gates are 80/160 um (doc/notes.rst). The second integrator's y_settle bench steps y by the largest in-range step with the quantizer as built as its load.

### Crossed corners

Each block's shortest bench ran once, outside CI, at the nine crossed corners of corners/crossed.toml (`make crossed`, CROSSED_PARALLEL=7, on commit 8520aef from 00:25:59 to 00:45:20 on 2026-12-22), and doc/crossed_corners.rst holds the 99 rows. sampler_stress misses at every crossed corner, as at the locked ones (1.0040 to 1.0152), and is listed in signoff/pending. Everything else holds. int1_settling, with lofas_quant on y and both directions timed, reads 8.1 to 14.9 ns: 13.1 ns at ss, 1.08 V and 105 C, 8.1 ns at ff, 1.32 V and -40 C, and 14.9 ns at ss, 1.08 V and -40 C with the fast passives. ota1_dm_pm reads 58.2 degrees at that last corner and 63.8 to 69.1 at the other eight, and OTA2's margins with lofas_quant on y 73.7 to 80.5 degrees (differential) and 76.9 to 82.6 (common mode).

### Comparator offsets

The 30 mismatch samples at slow of quantizer_decisions (the same sign-off run) find each comparator's trip point through the latch, to 0.25 mV, at reltol 1e-3 (doc/notes.rst). Every sample decided all 14 inputs correctly. The smallest preamp output at 15 mV was 49.2 to 67.3 mV, and the largest offset of a sample 1.1 to 5.4 mV. `tclsh scripts/offset_sigma.tcl build/signoff/lofas/spec/quantizer/slow_sample_*/post.log` gives:

| Comparator | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| mean (mV) | 0.08 | -0.42 | -0.58 | 0.01 | -0.23 | 0.73 | 0.43 |
| sigma (mV) | 1.39 | 1.41 | 1.47 | 1.91 | 1.29 | 1.61 | 1.33 |

### Run times

The sign-off run of commit 8520aef took 28.4 minutes of wall time (23:56:49 to 00:25:12) and 170.6 CPU minutes in all (169.0 user, 1.6 system), as `make signoff` prints them from the shell's count for its finished child processes, with nothing else on the machine. Both goals are met, 30 minutes of wall time on 8 cores and 200 CPU minutes for the whole run, the wall time by 1.6 minutes. A second run on commit 1e12c24, which changed only documentation and signoff/pending, gave every figure of the first to the last digit printed in 29.7 minutes of wall time (00:54:51 to 01:24:33) and 184.3 CPU minutes (182.6 user, 1.7 system), so the wall time's margin is thin. The runs of commits a999000 and 82bc3f8, whose int1_step carried no quantizer, took 37.4 and 35.2 minutes of wall time and 210.7 and 200.6 CPU minutes; the runs before were 272 CPU minutes for commit 1249a27 without the model, logic and flow benches, and 278.2, 240.0 and 272.9 CPU minutes with 56.5, 46.1 and 48.3 minutes of wall time for commits dde28e5, 1129e42 and 2d005aa, each with other runs on the machine for part of its time.

The table gives each bench's wall time in the run of commit 8520aef, from the span of each run folder's file times, summed over the bench's runs in every configuration, and when its first run started after lofas's spec check began. The faults' reruns are not in it, and no CPU split was made for this run. int1_step with the quantizer on y costs about twice its earlier run (about 350 CPU seconds at slow against 170, measured alone), while the modulator's longest run took 8.1 minutes against 13.2 and the coefficients' 8.1 against 10.3 in the run of commit 82bc3f8; why those two became faster was not examined.

| Bench | Runs | Longest run, wall (min) | All runs, wall (min) | First start (min) |
|---|---|---|---|---|
| int1_step, in lofas and lofas_dac | 6 | 14.6 | 58.7 | 0.0 |
| modulator, with the model's dc runs | 6 | 8.1 | 44.8 | 0.0 |
| sampler, in lofas and lofas_boot | 9 | 7.5 | 40.1 | 0.0 |
| model_spectrum | 7 | 4.7 | 24.1 | 12.9 |
| coefficients | 3 | 8.1 | 22.9 | 16.5 |
| quantizer | 36 | 0.6 | 13.8 | 10.5 |
| ota1_loop and ota2_loop, every configuration | 12 | 1.9 | 10.5 | 0.0 |
| y_settle | 3 | 1.3 | 4.0 | 16.2 |
| dwa_flow and dwa_logic | 2 | 2.2 | 2.4 | 14.2 |
| bias_start | 6 | 0.2 | 0.7 | 7.3 |

The decks that set the time were changed and judged on their own figures (doc/notes.rst): the sampler takes a 2 ns step limit, y_settle 1 ns, the quantizer and the model's trip deck reltol 1e-3, the coefficients reltol 3e-4, and the modulator xtrtol 20 with a 2 ns step limit. The model is verilated once (`make model`), each leaf's configuration runs with one core (`-j 1`) beside lofas, and the extraction of lofas_ota1 is written in a fixed order, so two runs of one commit simulate the same netlist. signoff starts the rows of lofas.limits.toml before the project's own, so the coefficient runs start last.

## Use

The project needs the `signoff` command, which judges every row against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows are pending it ends SIGNOFF OPEN. It also needs ngspice 45 with XSPICE, Verilator, Icarus Verilog, g++, Tcl with tcllib, Magic, Netgen, KLayout with its Python module ($PYTHON_EXE), Yosys and the stock OpenROAD flow under `FLOW_HOME`, and the IHP SG13G2 PDK under `PDK_ROOT`. The datasheet's plots need gnuplot (Debian package gnuplot-nox), outside CI.

    make sim        # builds the logic, the layouts and the model, simulates the modulator at typical, dc_in = +-0.5
    make test       # the Tcl measurement tests, then every configuration in signoff/ side by side (lofas on
                    # every core, each leaf with one), after make model

Runs outside CI, each recorded in doc/:

    make crossed    # each block's shortest bench at the crossed corners, into doc/crossed_corners.rst
    make tolerance  # the modulator at typical with ngspice's default tolerances against the bench's, code by code
    make replay     # the whole modulator with a sine at each corner, replayed through the model, into doc/replay.rst
    make replay-table  # doc/replay.rst again from the records on disk, with fresh model parameters
    make sweep      # the model's SNDR against input level at typical, into doc/sndr_sweep.rst
    make plots      # the datasheet's curves, into doc/datasheet

`.ci/run` installs the Debian packages it uses and calls `make test`. `signoff sim signoff/lofas.toml BENCH --corner slow` runs one bench at one corner while designing.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| layout/ | one Magic script per drawn leaf |
| benches/ | ngspice decks, one per bench |
| scripts/ | Tcl measurements and command benches, the model's parameters and spectra, the runs outside CI, the layout pictures |
| rtl/ | the logic, its d_cosim wrapper and shim, the real-number model (rtl/model) and the logic's benches (rtl/tb) |
| flow/ | the logic's configuration and constraints for the stock OpenROAD flow |
| tests/ | tcltest files for the measurements, their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| corners/ | configurations for runs outside CI |
| doc/ | the datasheet, design review, design notes, the crossed-corner, replay and sweep tables, the records of attempts on unmet rows, layout pictures and curves |
