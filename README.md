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
| lofas_dac | 7094 | 181 | 3 x 5 core, each side's seven units centred exactly, dummy at the centre and a ring of 20 dummies on vss |

The pictures in doc/layout are made by scripts/layout_png.py.

## Results

The figures below come from the sign-off run `HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone of commit dde28e5, beside ../shared, which exited 0. The three replay runs of `make replay` shared the machine with it throughout. Each figure is marked by where it comes from: "extracted" where the row's deck holds a drawn leaf of the first integrator (every transistor row but the quantizer's, whose cells are schematics), "schematic" where it holds none, and "model" for the real-number model, whose parameters come from decks on the same netlists. The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 105 C). doc/datasheet.rst gives the same table for the IP's users.

| Row | Limit | Typical | Slow | Fast | From | Status |
|---|---|---|---|---|---|---|
| main_typical, main_corners: mean error at dc_in = +0.5 / -0.5 (FS) | at most 0.03 | 0.0045 / 0 | 0 / 0 | 0 / 0 | extracted | met |
| power (mW) | at most 2.5, typical only | 2.391 | | | extracted | met |
| ota1_dm_pm (deg), smaller of p1 and p2 | at least 55 | 67.6 | 64.3 | 63.0 | extracted | met |
| ota1_cm_pm (deg) | at least 45 | 81.7 | 85.3 | 83.3 | extracted | met |
| ota2_dm_pm (deg) | at least 55 | 77.6 | 77.2 | 73.6 | extracted | met |
| ota2_cm_pm (deg) | at least 45 | 76.8 | 80.8 | 78.7 | extracted | met |
| int1_settling (ns), settled value | at most 20 | 8.2 | 16.8 | 6.9 | extracted | met |
| bias_startup (ns), 10 ns / 100 us ramp | at most 2000 | 278 / 0 | 461 / 757 | 188 / 0 | extracted | met |
| sampler_thd (dB), 0.85 Vpp | at most -76 | -85.7 | -85.7 | -104.2 | extracted | met |
| sampler_stress, 1.2 Vpp | at most 1.0 | 1.0059 | 1.0057 | 1.0083 | extracted | out of reach, pending |
| quantizer_decisions, 30 mismatch samples | at least 14, slow only | | 14 in every sample | | schematic | met |
| quantizer_cm (own row), ycm = 0.49 / 0.59 V | at least 14 | 14 / 14 | 14 / 14 | 14 / 14 | schematic | met |
| y_settling (own row), threshold steps | at most 0.2 | 0.009 | 0.161 | 0.0007 | extracted | met |
| coefficient_a1 / _ends (%) | at most 5 / 1 | 0.52 / 0.28 | 0.17 / 0.19 | 0.27 / 0.38 | extracted | met |
| coefficient_b1 / _ends (%) | at most 5 / 1 | 0.18 / 0.10 | 0.17 / 0.07 | 0.34 / 0.36 | extracted | met |
| coefficient_r / _ends (%) | at most 5 / 1 | 1.76 / 0.54 | 1.56 / 0.51 | 2.28 / 0.43 | extracted | met |
| coefficient_c2 / _ends (%) | at most 5 / 1 | 1.62 / 0.36 | 2.19 / 0.23 | 2.90 / 0.84 | extracted | met |
| coefficient_k / _ends (%) | at most 5 / 1 | 2.19 / 0.05 | 4.58 / 0.07 | 3.39 / 0.02 | extracted | met |
| model_sndr (dB), two mismatch draws | at least 62 | 65.85, 65.75 | 66.12, 65.99 | 65.10, 65.17 | model | met |
| model_sndr_nominal (own row, dB) | at least 62 | 65.82 | | | model | met |
| model_sfdr (dB) | at least 72 | 84.74, 84.85 | 85.00, 84.14 | 84.72, 85.98 | model | met |
| dwa_tones (dB), stretch | at least 10 | 0.16, 0.85 | -1.77, 0.28 | -0.17, -0.05 | model | missed, gates nothing |
| model_agreement (LSB), dc_in = +0.5 / -0.5 | at most 0.5 | 0 / 0 | 0.016 / 0 | 0 / 0 | model and extracted | met |
| logic_bench, logic_cycles, logic_reset | 0, at least 10000, 0 | 0, 40000, 0 | | | RTL | met |
| flow_setup, flow_hold (ns), slow and fast Liberty | at least 0 | 1.869, 0.203 | | | routed | met |
| flow_latch_to_dac (ns) | at most 5 | 3.131 | | | routed | met |
| flow_route, flow_antenna | 0 | 0, 0 | | | routed | met |

All four planted faults were caught in the same run: the comparator's swapped reference by quantizer_cm, the open via in lofas_cmfb1's layout by LVS, the dropped end-around carry in rtl/lofas_dwa.sv by logic_bench, and Cr drawn at four times its area by model_sndr_nominal. No run of the sign-off noted an operating point reached through ngspice's transient fallback.

The drawn leaves' own configurations, each on its extracted leaf with the other cells as schematics, gave in the same sign-off run:

| Configuration | Row | Typical | Slow | Fast | Verdict |
|---|---|---|---|---|---|
| lofas_ota1 | dm_pm (deg) | 66.8 | 63.8 | 62.2 | SIGNOFF PASS |
| lofas_cmfb1 | cm_pm (deg) | 81.6 | 84.9 | 83.4 | SIGNOFF PASS, with the planted layout fault caught by LVS |
| lofas_boot | thd (dB) | -85.7 | -85.7 | -104.2 | SIGNOFF PASS |
| lofas_dac | settling (ns) | 8.4 | 16.5 | 13.1 | SIGNOFF PASS |

lofas_dac's settling at fast reads 13.1 ns against 7.3 ns before int1_step started from a supply ramp, while the same deck in lofas reads 6.9 ns; the cause was not examined.

The model's noise is an estimate from .noise (ngspice has no periodic noise analysis): 283 to 285 uV rms referred to the input at typical, against 88 uV rms of kT/C of Cs (both sides), because each phase's switch and amplifier networks are integrated in full. The model's SNDR against input level and its spectra are in the datasheet. Below about -65 dBFS the loop settles into a fixed alternation of two codes that carries none of the input (doc/notes.rst).

The sampler bench also prints the largest gate-bulk and drain-bulk voltages over the supply, which the stress row does not count: 1.54, 1.65 and 1.46 (gate-bulk, 1.2 Vpp, typical, slow, fast), with the cascode's drain junction at the same value. Under inversion the channel screens the gate oxide from the bulk.

The coefficients bench first runs six warm-up cycles and reads x1 and y, then plans the main record from that state and runs it again from the same start. y is moved to +0.5, 0 and -0.5 of full scale and held there for six cycles each, under the same codes and, but for r y, the same inputs, so that comparing each cycle of the outer holds with the same cycle of the zero hold leaves r y alone. Ten cycles of seeded random codes follow. y carries the quantizer's seven input stages (lofas_cmp_front), so it is read under the load that the latches see. a1, b1, c2 and k are fitted over the record with a leak and an offset term in each equation, and each coefficient is split at the sign of its own signal. r_ends_uncertainty_pct is a jackknife over the compared cycles. Cr samples y through 2/4 um gates: at 0.5/1 um they left r 1.35% apart between y's ends at slow (doc/notes.rst).

The first integrator's settling at slow took six recorded attempts (doc/attempts, int1_settling_1 to _6). The slow tail came from a single common-mode tie on Cs's bottom plates, and the main settling then needed half as much current again in OTA1. int1_step now starts from a supply ramp with stated charges on the floating plates, and the second integrator's y_settle bench steps y by the largest in-range step with the quantizer as built as its load (doc/notes.rst).

### Crossed corners

Each block's shortest bench ran once, outside CI, at the nine crossed corners of corners/crossed.toml (`make crossed`), and doc/crossed_corners.rst holds the 99 rows. The int1_step, ota1_loop and ota2_loop runs were made on commit f06a299, after the changes to the first integrator and OTA1's own extraction. The bias runs were made on commit 6c0a5a4, whose bias cell and bench are unchanged since, the quantizer runs on the same bench, and the sampler runs earlier on the same cell and bench, unchanged since commit 4ece17d. sampler_stress misses at every crossed corner, as at the locked ones (1.0040 to 1.0151), and is listed in signoff/pending. Everything else holds: int1_settling reads 7.4 to 13.0 ns, and ota1_dm_pm 58.1 degrees at ss, 1.08 V and -40 C with the fast passives (51.6 before the p1-only load) and 63.1 to 68.7 at the other eight. These runs predate this build's larger OTA2 and lofas_cmfb2, the y_settle bench and the decks' start from a supply ramp, and were not made again: the crossed-corner table does not cover the second integrator as it now is.

### Comparator offsets

The 30 mismatch samples at slow of quantizer_decisions (the same sign-off run) find each comparator's trip point through the latch, to 0.25 mV. Every sample decided all 14 inputs correctly. The smallest preamp output at 15 mV was 49.3 to 67.4 mV, and the largest offset of a sample 1.1 to 5.4 mV. `tclsh scripts/offset_sigma.tcl build/signoff/lofas/spec/quantizer/slow_sample_*/post.log` gives:

| Comparator | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| mean (mV) | 0.08 | -0.42 | -0.54 | 0.01 | -0.23 | 0.73 | 0.43 |
| sigma (mV) | 1.39 | 1.41 | 1.43 | 1.91 | 1.26 | 1.61 | 1.33 |

### Run times

The sign-off run above took 56.5 minutes of wall time, from 04:41:42 to 05:38:11, for the five configurations side by side, with the three runs of `make replay` holding three of the eight cores throughout; the wall time with the machine to itself was not measured. `make signoff` prints the CPU time of every sign-off run, which the shell takes from the kernel's count for its finished child processes: 275.5 minutes user and 2.7 system, 278.2 CPU minutes in all, against 272 for commit 1249a27 before the model, logic and flow benches and faults were added. The CPU count too ran beside the replay, on a machine whose cores may share their execution units, so it may read high.

A second sign-off run in a fresh clone of commit 1129e42, whose circuits and benches are those of dde28e5 but for comments, exited 0 with the same verdicts and figures but for the modulator at slow and dc_in = +0.5: a mean error of 0.0045 (one code step) instead of 0, and model_agreement 0 instead of 0.016 LSB. Two runs of the same deck and netlist thus differed by one code in 64 there; the cause was not examined. That run took 46.1 minutes of wall time (05:55:06 to 06:41:14) and 240.0 CPU minutes (237.6 user, 2.4 system), with the three model runs of `make sweep` and the two tolerance runs of `make tolerance` sharing the machine for about its first 15 and 20 minutes.

A third sign-off run, in a fresh clone of commit 2d005aa with nothing else on the machine but one model run for its first 8 minutes, took 48.3 minutes of wall time (06:44:27 to 07:32:45) and 272.9 CPU minutes (270.3 user, 2.6 system), and exited 0.

Both goals are missed: 30 minutes of wall time on 8 cores, and 200 CPU minutes for the whole run. The split by bench below, for the first run, is an estimate from each run folder's file times, where a run that shared the eight cores with n others (the replay's three counted) is counted at 8/n of its wall time. It adds up to 273.7 minutes against the 278.2 measured. The plan's figures are those of the design review's CPU budget.

| Configuration, bench | Runs | Longest run, wall (min) | All runs, wall (min) | CPU estimate (min) | Plan (min) |
|---|---|---|---|---|---|
| lofas, modulator, with the model's dc runs | 6 | 20.9 | 123.7 | 71.8 | 55 |
| lofas, coefficients | 3 | 16.6 | 44.9 | 42.9 | 18 |
| lofas, quantizer | 36 | 1.5 | 42.7 | 31.1 | 28 |
| lofas and lofas_boot, sampler | 9 | 12.7 | 76.8 | 46.7 | 20 |
| lofas, model_spectrum | 7 | 5.7 | 33.7 | 24.9 | 30 |
| lofas and lofas_dac, int1_step | 6 | 9.8 | 54.8 | 28.6 | 18 |
| lofas, y_settle | 3 | 4.0 | 11.5 | 9.0 | |
| lofas, fault reruns | 9 | 3.9 | 7.3 | 7.3 | 14, with DRC, LVS, extraction and builds |
| lofas, dwa_logic and dwa_flow | 2 | 3.3 | 3.8 | 2.7 | 10 |
| every configuration, ota1_loop and ota2_loop | 12 | 2.5 | 18.3 | 7.3 | 6 |
| lofas, bias_start | 6 | 0.3 | 1.5 | 1.1 | 1 |

The modulator's own analysis takes about 8.8 CPU minutes a run with xtrtol at 7 against about 18 before, measured with the three corners side by side, two inputs each (doc/notes.rst); the model's parameter decks and its dc runs add about 1.5. The sampler, the coefficients and int1_step are the furthest over the plan. Measured alone at slow, int1_step took 2.3 CPU minutes against 7.0 for the deck it replaced, so the estimate above carries much of the machine's contention. Cutting further needs work that was not done: the bootstrapped switch's own extraction with merged fingers (the sampler's time steps are set by its clock edges, and signoff's extraction makes each finger a device), a coefficients run without its separate warm-up, and fewer devices in the modulator's comparators.

## Use

The project needs the `signoff` command, which judges every row against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows are pending it ends SIGNOFF OPEN. It also needs ngspice 45 with XSPICE, Verilator, Icarus Verilog, g++, Tcl with tcllib, Magic, Netgen, KLayout with its Python module ($PYTHON_EXE), Yosys and the stock OpenROAD flow under `FLOW_HOME`, and the IHP SG13G2 PDK under `PDK_ROOT`. The datasheet's plots need gnuplot (Debian package gnuplot-nox), outside CI.

    make sim        # builds the logic, the layouts and the model, simulates the modulator at typical, dc_in = +-0.5
    make test       # the Tcl measurement tests, then every configuration in signoff/ side by side (lofas on
                    # every core, each leaf one run at a time), after make model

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
