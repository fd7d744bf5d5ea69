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

The figures below come from the sign-off run `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of commit a999000, beside ../shared, from 11:41:56 to 12:19:20 on 2026-12-21 with nothing else on the machine, which exited 0. A run of commit 82bc3f8 an hour earlier, whose circuits and benches are the same, gave every figure below to the last digit printed. Each figure is marked by where it comes from: "extracted" where the row's deck holds a drawn leaf of the first integrator (every transistor row but the quantizer's, whose cells are schematics), "schematic" where it holds none, and "model" for the real-number model, whose parameters come from decks on the same netlists. The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 105 C). doc/datasheet.rst gives the same table for the IP's users.

| Row | Limit | Typical | Slow | Fast | From | Status |
|---|---|---|---|---|---|---|
| main_typical, main_corners: mean error at dc_in = +0.5 / -0.5 (FS) | at most 0.03 | 0.0045 / 0 | 0 / 0.0045 | 0 / 0 | extracted | met |
| power (mW) | at most 2.5, typical only | 2.389 | | | extracted | met |
| ota1_dm_pm (deg), smaller of p1 and p2 | at least 55 | 67.7 | 64.4 | 63.3 | extracted | met |
| ota1_cm_pm (deg) | at least 45 | 81.7 | 85.3 | 83.3 | extracted | met |
| ota2_dm_pm (deg) | at least 55 | 77.6 | 77.2 | 73.6 | extracted | met |
| ota2_cm_pm (deg) | at least 45 | 76.8 | 80.8 | 78.7 | extracted | met |
| int1_settling (ns), settled value | at most 20 | 8.5 | 17.9 | 5.3 | extracted | met |
| bias_startup (ns), 10 ns / 100 us ramp | at most 2000 | 278 / 0 | 461 / 757 | 188 / 0 | extracted | met |
| sampler_thd (dB), 0.85 Vpp | at most -76 | -85.6 | -85.7 | -102.5 | extracted | met |
| sampler_stress, 1.2 Vpp | at most 1.0 | 1.0063 | 1.0057 | 1.0083 | extracted | out of reach, pending |
| quantizer_decisions, 30 mismatch samples | at least 14, slow only | | 14 in every sample | | schematic | met |
| quantizer_cm (own row), ycm = 0.49 / 0.59 V | at least 14 | 14 / 14 | 14 / 14 | 14 / 14 | schematic | met |
| y_settling (own row), threshold steps | at most 0.2 | 0.009 | 0.162 | 0.0004 | extracted | met, from an unsettled start (pending) |
| coefficient_a1 / _ends (%) | at most 5 / 1 | 0.41 / 0.00 | 0.11 / 0.01 | 0.10 / 0.11 | extracted | met |
| coefficient_b1 / _ends (%) | at most 5 / 1 | 0.05 / 0.00 | 0.16 / 0.17 | 0.30 / 0.42 | extracted | met |
| coefficient_r / _ends (%) | at most 5 / 1 | 1.08 / 0.05 | 1.59 / 0.56 | 1.79 / 0.11 | extracted | met |
| coefficient_c2 / _ends (%) | at most 5 / 1 | 1.59 / 0.34 | 2.19 / 0.33 | 2.86 / 0.83 | extracted | met |
| coefficient_k / _ends (%) | at most 5 / 1 | 2.18 / 0.03 | 4.58 / 0.07 | 3.38 / 0.03 | extracted | met |
| model_sndr (dB), two mismatch draws | at least 62 | 65.62, 65.90 | 65.88, 65.78 | 65.42, 65.29 | model | met |
| model_sndr_nominal (own row, dB) | at least 62 | 65.99 | | | model | met |
| model_sfdr (dB) | at least 72 | 86.11, 84.73 | 84.44, 82.28 | 85.62, 84.80 | model | met |
| dwa_tones (dB), stretch | at least 10 | -0.41, 0.04 | 0.78, -1.92 | -2.69, -1.04 | model | missed, gates nothing |
| model_agreement (LSB), dc_in = +0.5 / -0.5 | at most 0.5 | 0.016 / 0.016 | 0.016 / 0.016 | 0.016 / 0.016 | model and extracted | met |
| logic_bench, logic_cycles, logic_reset | 0, at least 10000, 0 | 0, 40000, 0 | | | RTL | met |
| flow_setup, flow_hold (ns), slow and fast Liberty | at least 0 | 2.099, 0.204 | | | routed | met |
| flow_latch_to_dac (ns) | at most 5 | 2.902 | | | routed | met |
| flow_route, flow_antenna | 0 | 0, 0 | | | routed | met |

All four planted faults were caught in the same run: the comparator's swapped reference by quantizer_cm, the open via in lofas_cmfb1's layout by LVS, the dropped end-around carry in rtl/lofas_dwa.sv by logic_bench, and Cr drawn at four times its area by model_sndr_nominal. No run of the sign-off noted an operating point reached through ngspice's transient fallback.

The drawn leaves' own configurations, each on its extracted leaf with the other cells as schematics, gave in the same sign-off run:

| Configuration | Row | Typical | Slow | Fast | Verdict |
|---|---|---|---|---|---|
| lofas_ota1 | dm_pm (deg) | 66.8 | 63.8 | 62.3 | SIGNOFF PASS |
| lofas_cmfb1 | cm_pm (deg) | 81.6 | 84.9 | 83.4 | SIGNOFF PASS, with the planted layout fault caught by LVS |
| lofas_boot | thd (dB) | -85.6 | -85.7 | -102.5 | SIGNOFF PASS |
| lofas_dac | settling (ns) | 8.7 | 18.1 | 4.5 | SIGNOFF PASS |

int1_step now holds p1 through its idle periods and starts with code 5, so x1 swings about zero and y stays in its range (doc/notes.rst); the figures rose by about 1 ns at slow, and lofas_dac's settling at fast, 13.1 ns with the old start, reads 4.5 ns.

The model's noise is an estimate from .noise (ngspice has no periodic noise analysis): 283 to 285 uV rms referred to the input at typical, against 88 uV rms of kT/C of Cs (both sides), because each phase's switch and amplifier networks are integrated in full. The model's SNDR against input level and its spectra are in the datasheet. With the model of this build the tone passes at every level of the sweep down to -80 dBFS; the model before it, and the ideal loop equations without noise, settled below about -65 dBFS into a fixed alternation of two codes that carries none of the input (doc/notes.rst).

The sampler bench also prints the largest gate-bulk and drain-bulk voltages over the supply, which the stress row does not count: 1.54, 1.65 and 1.46 (gate-bulk, 1.2 Vpp, typical, slow, fast), with the cascode's drain junction at the same value. Under inversion the channel screens the gate oxide from the bulk.

The coefficients bench first runs six warm-up cycles and reads x1 and y, then plans the main record from that state and runs it again from the same start. y is moved to +0.5, 0 and -0.5 of full scale and held there for six cycles each, under the same codes and, but for r y, the same inputs, so that comparing each cycle of the outer holds with the same cycle of the zero hold leaves r y alone. Ten cycles of seeded random codes follow. y carries the quantizer's seven input stages (lofas_cmp_front), so it is read under the load that the latches see. a1, b1, c2 and k are fitted over the record with a leak and an offset term in each equation, and each coefficient is split at the sign of its own signal. r_ends_uncertainty_pct is a jackknife over the compared cycles. Cr samples y through 2/4 um gates: at 0.5/1 um they left r 1.35% apart between y's ends at slow (doc/notes.rst).

The first integrator's settling at slow took six recorded attempts (doc/attempts, int1_settling_1 to _6). The slow tail came from a single common-mode tie on Cs's bottom plates, and the main settling then needed half as much current again in OTA1. int1_step now starts from a supply ramp with stated charges on the floating plates, and the second integrator's y_settle bench steps y by the largest in-range step with the quantizer as built as its load (doc/notes.rst).

### Crossed corners

Each block's shortest bench ran once, outside CI, at the nine crossed corners of corners/crossed.toml (`make crossed`), and doc/crossed_corners.rst holds the 99 rows. The int1_step, ota1_loop and ota2_loop runs were made on commit f06a299, after the changes to the first integrator and OTA1's own extraction. The bias runs were made on commit 6c0a5a4, whose bias cell and bench are unchanged since, the quantizer runs on the same bench, and the sampler runs earlier on the same cell and bench, unchanged since commit 4ece17d. sampler_stress misses at every crossed corner, as at the locked ones (1.0040 to 1.0151), and is listed in signoff/pending. Everything else holds: int1_settling reads 7.4 to 13.0 ns, and ota1_dm_pm 58.1 degrees at ss, 1.08 V and -40 C with the fast passives (51.6 before the p1-only load) and 63.1 to 68.7 at the other eight. These runs predate this build's larger OTA2 and lofas_cmfb2, the y_settle bench and the decks' start from a supply ramp, and were not made again: the crossed-corner table does not cover the second integrator as it now is.

### Comparator offsets

The 30 mismatch samples at slow of quantizer_decisions (the same sign-off run) find each comparator's trip point through the latch, to 0.25 mV, at reltol 1e-3 (doc/notes.rst). Every sample decided all 14 inputs correctly. The smallest preamp output at 15 mV was 49.2 to 67.3 mV, and the largest offset of a sample 1.1 to 5.4 mV. `tclsh scripts/offset_sigma.tcl build/signoff/lofas/spec/quantizer/slow_sample_*/post.log` gives:

| Comparator | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| mean (mV) | 0.08 | -0.42 | -0.58 | 0.01 | -0.23 | 0.73 | 0.43 |
| sigma (mV) | 1.39 | 1.41 | 1.47 | 1.91 | 1.29 | 1.61 | 1.33 |

### Run times

The sign-off run of commit a999000 took 37.4 minutes of wall time (11:41:56 to 12:19:20) and 210.7 CPU minutes in all (208.5 user, 2.2 system), as `make signoff` prints them from the shell's count for its finished child processes, with nothing else on the machine. The run of commit 82bc3f8, with the same circuits and benches, took 35.2 minutes of wall time (10:50:32 to 11:25:46) and 200.6 CPU minutes in all (198.5 user, 2.1 system). Both goals are missed in both runs: 30 minutes of wall time on 8 cores, and 200 CPU minutes for the whole run. The runs before were 272 CPU minutes for commit 1249a27 without the model, logic and flow benches, and 278.2, 240.0 and 272.9 CPU minutes with 56.5, 46.1 and 48.3 minutes of wall time for commits dde28e5, 1129e42 and 2d005aa, each with other runs on the machine for part of its time.

The split below, for the run of commit 82bc3f8, is an estimate from each run folder's file times, where a second that n runs shared counts 8/n of a second when n exceeds 8. It adds up to 209 minutes against the 200.6 measured, because the machine also ran the builds, the extractions and the leaves' DRC. KLayout's own logs give 3 to 18 s for each of the three DRC decks of a leaf; signoff's 773 and 685 s for the DRC of lofas_boot and lofas_dac include the time that the check waited for its configuration's one job slot. The plan's figures are those of the design review's CPU budget.

| Bench | Runs | Longest run, wall (min) | All runs, wall (min) | CPU estimate (min) | Plan (min) |
|---|---|---|---|---|---|
| modulator, with the model's dc runs | 6 | 13.2 | 73.6 | 47.7 | 55 |
| sampler, in lofas and lofas_boot | 9 | 13.7 | 60.8 | 44.2 | 20 |
| int1_step, in lofas and lofas_dac | 6 | 11.4 | 45.6 | 30.5 | 18 |
| coefficients | 3 | 10.3 | 29.6 | 29.6 | 18 |
| model_spectrum | 7 | 3.6 | 22.8 | 22.5 | 30 |
| quantizer | 36 | 0.6 | 16.1 | 14.1 | 28 |
| fault reruns | 8 | 3.1 | 6.3 | 6.3 | 14, with DRC, LVS, extraction and builds |
| y_settle | 3 | 2.0 | 5.9 | 5.9 | |
| ota1_loop and ota2_loop, every configuration | 12 | 2.0 | 10.5 | 5.4 | 6 |
| dwa_flow and dwa_logic | 2 | 1.9 | 2.1 | 2.1 | 10 |
| bias_start | 6 | 0.3 | 1.4 | 0.9 | 1 |

The decks that set the time were changed and judged on their own figures (doc/notes.rst): the sampler takes a 2 ns step limit, y_settle 1 ns, the quantizer and the model's trip deck reltol 1e-3, the coefficients reltol 3e-4, and the modulator xtrtol 20 with a 2 ns step limit. The model is verilated once (`make model`), each leaf's configuration runs with one core (`-j 1`) beside lofas, and the extraction of lofas_ota1 is written in a fixed order, so two runs of one commit simulate the same netlist. What is left over the goals: the first 12 minutes ran about 16 processes on 8 cores (lofas's eight runs and two at a time in each leaf's configuration), and signoff starts the rows of lofas.limits.toml before the project's own, so the three coefficient runs started 18 minutes into lofas's spec check and ran alone for their last 5 minutes, with the fault reruns 3 minutes after them. Measured side by side on this machine, one run costs about 475 CPU seconds for the modulator at typical, 485 for the coefficients at slow, 217 for the sampler at slow, 270 for int1_step at slow, 190 for model_spectrum at typical and 35 for a quantizer run. The per-bench decks' own cost, not the order, is what the next attempt has to cut, and both goals stay in signoff/pending.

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
