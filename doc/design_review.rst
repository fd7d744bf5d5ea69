Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and were given only the specification and the plan. Each finding below is a failing case that was worked through by hand or with small behavioural calculations. The fix is folded into the design, and the last column names the bench or run that shows the fix holding. A second review of the plan added cases C1 to C3, a review of the first transistor-level cut added D1 to D9, and a review of the drawn first integrator and of the plan for the model, the logic's bench and flow added E1 to E9, and a review of int1_step added E10.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A preamp with one tail per input pair carries the whole threshold on each pair. At comparator 7 (257 mV) both pairs are fully switched at slow, the gain falls from about 8 to 0.06, a 1% tail mismatch moves comparator 6 by 10 to 47 mV, and comparator 7 never trips.
     - Replaced by C1's fix: each comparator samples its references on capacitors and puts them in series with y, so every comparator is one ordinary pair at the same operating point.
     - quantizer at slow, 30 mismatch samples, prints min_preamp_mv beside correct and offset_mv_1 to offset_mv_7
   * - R2
     - serious
     - With every level at 0.54 V, an NMOS input pair has 0.04 to 0.09 V of tail at slow, and a CDS integrator closed on itself puts the inputs at the output common mode.
     - PMOS input pairs with the summing nodes near 0.3 V. The CDS integrator is closed in p1 through the hold capacitor Cp, parked between vcmi and vcmo in p2, so the inputs stay at the same level in both phases. Summing-node switches are NMOS. Switch charge on Cp sets the nodes 30 to 90 mV above vcmi, so vcmi is 0.263 V, from the references.
     - int1_step and ota1_loop print sum_node_v and tail_vds at each corner
   * - R3
     - moderate
     - A pointer register that samples th on the comparators' own clock edge races their clock-to-output, and neither the d_cosim bench nor the model can show it.
     - Comparators latch when p2 falls, the count register loads on ck1's falling edge and the pointer on its rising edge, sel is combinational, and reset makes sel equal th.
     - modulator (the logic runs in d_cosim with its 5 ns budget); dwa_logic and model_agreement are not built yet
   * - R4
     - moderate
     - A two-NMOS gate discharge stack in the bootstrapped switch sees 1.18 vdd at slow, full scale.
     - The middle node of the discharge stack is held at vdd while the switch is on.
     - sampler_stress at every corner, 1.2 Vpp
   * - R5
     - moderate
     - At 55 degrees of margin a two-pole loop needs 11.7 time constants for 0.1%, so OTA1 at 160 MHz misses int1_settling while passing ota1_dm_pm.
     - OTA1 is designed for at least 70 degrees in its p2 configuration at 160 MHz or more.
     - int1_settling and ota1_dm_pm at every corner
   * - R6
     - serious
     - At OSR 16 the loop attenuates threshold errors by only about 33 dB near 600 kHz, so a comparator sigma of 3.5 mV gives -72 dBc of in-band products and SNDR near the limit.
     - Comparator sigma at or under 2 mV, Cu = 150 fF, sampler designed to -82 dB, model tones below 208 kHz and near 600 kHz.
     - quantizer_decisions; model_sndr and model_sfdr are not built yet
   * - R7
     - serious
     - A separate agreement bench re-running the full modulator takes the sign-off run to about 250 CPU minutes, over CI's limit on 2 cores.
     - The modulator bench will carry the model's agreement, and CPU caps are set per run and for the whole run. Measured times are in the README.
     - the whole signoff run in CI, CPU times in the README
   * - R8
     - note
     - The resonator makes the loop's DC gain 0.987, which uses 0.0064 of the 0.03 allowed for the DC mean.
     - A 14 fF trim on Cs makes b1 = a1 + r g.
     - main_typical and main_corners
   * - C1
     - serious
     - In the shared-tail preamp only y+ and refp conduct near comparator 7's threshold, so OTA2's output common-mode error goes straight into the threshold (10 mV of common mode moves it by 20 mV), and device offsets double.
     - Each comparator samples refp_j and refn_j on cap_cmim in p1 and puts them in series with yp and yn in p2, into one differential pair; y's common-mode error moves only the pair's input common mode.
     - quantizer_cm (the project's own row) over ycm from 0.49 to 0.59 V at every corner
   * - C2
     - serious
     - With 14 driver outputs for 28 switches, each unit resets to one reference in p1, so 7 of 14 units rise by 0.6 V in every p2 and OTA1's inputs drift 0.15 V above vcmi, leaving the PMOS tail 0.08 V at slow.
     - Separate PMOS and NMOS gate lines (28 of them), and in p1 each unit's two bottom plates are shorted, so they rest at 0.54 V and the summing nodes see no common-mode step. int1_step measures after 23 clocked cycles, within 0.16 ns at slow of its figure after 35.
     - int1_step prints sum_node_v from the clocked steady state
   * - C3
     - moderate
     - OTA2's feedback factor is 1/4 in p2 and 1/3 in p1 with a lighter load, so its loop crosses over about 20% higher in p1, and OTA1 has a different loop in p1 through the hold capacitor. An AC deck in one switch state misses both.
     - Both loop benches are run in the p1 and the p2 switch states, each with that phase's feedback and loads, and report the smaller margin.
     - ota1_loop and ota2_loop print dm_pm_p1_deg and dm_pm_p2_deg and judge the smaller
   * - D1
     - serious
     - C2 sampled x1 (0.44 to 0.56 V) through 1/2 um transmission gates and was shorted by another in p2. At slow such a gate is 60 to 115 kohm there, so up to 44% of a step stayed on C2, and in a whole-loop run at slow c2 came out near 0.32 and the SNDR about 8 dB below the ideal loop's.
     - Every signal-path gate is sized from its resistance at its own level at slow. The dead zone of a transmission gate moves with its finger width (a 40 um finger peaks near 0.7 V at 130 kohm, a 1 um finger near 0.55 V), so wide gates are drawn in NMOS fingers of 5 um or less, with PMOS fingers twice that (40/80 um in eight fingers is at most 1.8 kohm from 0.3 to 0.8 V at slow), C2's gates are 10/20 um in two fingers, the common-mode ties of Cp and C2 are 4/8 um, and Cs has a matched pair of 10/20 um ties (doc/notes.rst).
     - coefficients, a command bench that drives both integrators through a sequence planned from their measured state after a warm-up, with holds of y at +0.5, 0 and -0.5 full scale under identical codes for r, and fits a1, b1, c2 and k with leak and offset terms at both ends of each signal's range; the project's rows coefficient_* hold each within 5% of its design value and within 1% between the ends, at every corner; all are met: coefficient_r_ends at slow read 1.35% until Cr's y gates were widened from 0.5/1 to 2/4 um (doc/notes.rst)
   * - D2
     - not confirmed
     - A scaling of the 40/80 um gate's resistance to the 0.5/1 um Cr gates predicted Cr sampling 24% short at large y. Simulated, 30 fF from 0.54 V reaches 0.36 to 0.72 V within 0.17% in 23.5 ns. The prediction was not confirmed, but the coefficients bench later found the same gates at fault on a smaller scale: r read 1.35% apart between y's ends at slow.
     - Cr's y gates are 2/4 um in two fingers, which took that gap to 0.32% (doc/notes.rst).
     - coefficients (r)
   * - D3
     - moderate
     - sampler_stress counts gate-source, gate-drain and drain-source voltages, as its row says, but the boosted gate reaches 1.5 to 1.7 vdd against the substrate, and the cascode's drain junction sees the same.
     - The row keeps its definition. The sampler bench also prints gate_bulk_ratio and junction_ratio, and the datasheet states the rule.
     - sampler prints pair_ratio, gate_bulk_ratio and junction_ratio, all worked out in scripts/sampler_post.tcl from every device of the cell's netlist
   * - D4
     - moderate
     - int1_step took the error against x1 at the end of p2, which at slow is still moving, so the settling time was understated.
     - The measured p2 is held for 150 ns, the settled value is the mean of the last 10 ns, and the figure is the last exit from the 0.1% band after ck2 rises, worked out in scripts/int1_step_post.tcl. The bench holds p1 through its idle periods and starts with code 5, so x1 swings about zero and y stays in its range; from a full first step y ran into its rail and the figure moved with the number of cycles (16.8 ns at slow after 23, 23.1 ns after 47; doc/notes.rst).
     - int1_settling, met at slow (18.9 ns) after six recorded attempts; the cause of the slow tail was the single common-mode tie of Cs's bottom plates (doc/notes.rst)
   * - D5
     - serious
     - The comparator's latch was a StrongARM, where a track-and-latch after the resistor-loaded preamplifier is specified.
     - A track-and-latch: the latch nodes follow the preamp through small gates while p2 is high, and a cross-coupled pair whose supply switches on when p2 falls regenerates from there into the SR latch.
     - quantizer, quantizer_decisions, quantizer_cm
   * - D6
     - moderate
     - ota1_loop and ota2_loop built their own copies of the integrator networks, so a change to lofas_int1 or lofas_int2 left the margin rows judging a stale copy.
     - lofas_int1 and lofas_int2 bring the amplifier's inputs and common-mode gate out as ports of their own, which the parent joins to the network's. The loop benches instantiate both real integrators (and the quantizer as OTA2's load) in the p1 and p2 states and put their probes between those ports.
     - ota1_dm_pm, ota1_cm_pm, ota2_dm_pm, ota2_cm_pm
   * - D7
     - moderate
     - The modulator bench runs at reltol 5e-3 and trtol 20, and had been compared with tighter tolerances over its first 500 ns only.
     - A recorded run of each DC input at typical with ngspice's default reltol and trtol, every code compared with the bench's own run (make tolerance).
     - the record in doc/notes.rst (make tolerance): the first 36 cycles agree, and the 64-cycle means differ by one code step at +0.5 (0.0045 of full scale) and not at -0.5
   * - D8
     - note
     - The comparator offset was estimated from the preamp outputs alone, without the latch.
     - The quantizer bench finds each comparator's trip point, latch included, and prints offset_mv_1 to offset_mv_7.
     - quantizer, and the 30-sample run of quantizer_decisions, whose offsets are summarised in the README
   * - D9
     - note
     - lofas_ota2 was drawn at half of lofas_ota1's first widths and currents but also shortens its mirror (0.3 against 0.6 um) and cascodes (0.5 against 0.8 um).
     - Kept, with the reason in the cell: with lofas_ota1's lengths at half its widths, OTA2's p1 margin in the real second integrator was 54.7 degrees at fast.
     - ota2_dm_pm at every corner
   * - E1
     - serious
     - CI cost. A fresh clone of commit 1249a27 took 272 CPU minutes and 45 minutes of wall time against 200 and 30, before any model, logic or flow bench existed. The modulator deck's trtol of 20 never applied, because ngspice forces trtol to 1 in a deck with XSPICE devices.
     - The modulator deck sets xtrtol to 20 with a 2 ns step limit, judged on the 64-cycle means at every corner and both inputs; the sampler and y_settle take coarser step limits, the quantizer and the model's trip deck reltol 1e-3 and the coefficients reltol 3e-4, each judged on its own figures (doc/notes.rst). The model is verilated once, its parameters come from short decks, the model fault is aimed at a row of one run, and each leaf's configuration runs with one core beside lofas. The sign-off runs of commits 82bc3f8 and a999000 took 200.6 and 210.7 CPU minutes and 35.2 and 37.4 minutes of wall time: both goals are still missed, and the row stays in signoff/pending.
     - the CPU line that make signoff prints, and the run-time table of the README
   * - E2
     - moderate
     - A 512-cycle transistor sine record cannot resolve a 2 dB difference in SNDR from the model, because its SNDR moves by several dB with the tone's start phase alone.
     - The model is compared by replay: its update equations, with its own parameters at the corner, predict each cycle's x1 and y from the transistor record's state, input and code, and the one-step errors are tabulated in LSB of y's thresholds beside coefficients fitted on the record.
     - make replay, doc/replay.rst (commit 2d714d8): the largest one-step error of y is 0.16, 0.13 and 0.19 LSB at typical, slow and fast, over the tenth of an LSB aimed at, from the model's c2, k and leak against the fitted ones; not yet mended (doc/notes.rst)
   * - E3
     - moderate
     - A noise power from a .noise sweep of a flat 4kTR density depends on the sweep's stop frequency, so the model's SNDR could be off by 10 dB either way.
     - The model injects each phase's sampled variance, the full-band integral of that network's output noise on its capacitor, referred to the input and summed over both phases. The integration code is tested against kT/C, on a typed density and on a real ngspice RC.
     - tests/noise.test; model_spectrum prints noise_uv_rms beside ktc_uv_rms and says that it is an estimate from .noise
   * - E4
     - moderate
     - A slip in a parameter that the model takes moves the model and the transistors alike, so model_agreement cannot catch it, and a small one is lost in the loop's own spread of SNDR.
     - The planted model fault draws Cr at four times its area, which takes r from 0.0129 to about 0.05 and costs the model about 10 dB (55.8 dB at typical). It is aimed at model_sndr_nominal, a row of one run at typical without a mismatch draw.
     - the fault tests/faults/int1_cr_doubled.patch on model_sndr_nominal
   * - E5
     - note
     - A reset test that starts with every input unknown fails on correct RTL, because code and sel follow th combinationally.
     - The Icarus test lets the registers start unknown, drives th and ck1 known while rst_n is asserted, and counts every output bit that is unknown after reset over 200 cycles.
     - logic_reset
   * - E6
     - serious
     - The largest in-band bin at -40 dBFS is quantization noise near the band edge for unit mismatch from 0.1 to 2%, so comparing plain and pseudo DWA by that bin compares noise.
     - A spur is a bin that stands clear of its local noise floor on a record of 2^18 cycles. spur_gain_db is printed at the draw's mismatch as it comes, and beside it, gating nothing, the same comparison at a unit mismatch scaled until plain DWA's tones stand clear, with the scale printed. At the draw's mismatch no tone stands clear in either record, so the stretch aim of 10 dB is missed there, as the datasheet says.
     - dwa_tones (stretch), spur_gain_scaled_db and spur_scale in model_spectrum
   * - E7
     - note
     - int1_step and sampler reached their operating point only through ngspice's transient fallback.
     - Both decks now ramp the supply from zero and start without an operating point (uic), int1_step from stated charges on every floating plate.
     - the sign-off run, whose report has no such note
   * - E8
     - note
     - The tolerance record of D7 compared reltol alone, because trtol was forced to 1 in both runs.
     - The bench deck ran at reltol 5e-3 with xtrtol 7, and make tolerance compared it with a run at reltol 1e-3 and the forced trtol of 1. It now runs xtrtol 20 with a 2 ns step limit, whose means were compared with the xtrtol 7 deck's sign-off run at every corner and both inputs, all within one code step; make tolerance was not run again on the new deck.
     - make tolerance and its record in doc/notes.rst (commit 1129e42, typical: the means at +0.5 and -0.5 two and one code steps apart), and the record of the xtrtol 20 runs (doc/notes.rst, Tolerances and step limits for run time)
   * - E9
     - serious
     - y was still settling when the latches decided: at slow up to 32 mV short (0.37 of a threshold step) in transistor runs with a sine, and the coefficients bench, which carried no quantizer on y, saw y settled.
     - OTA2 carries as much supply current as OTA1 (now 18 bias units into a mirror ratio of 2.5) with lofas_cmfb2's capacitors scaled to match, and the loop benches carry lofas_quant on y. The y_settle bench steps y by the largest in-range step (0.57 FS in the ideal loop) with the quantizer as built as its load and measures y where p2 would fall against its settled value: 0.16 of a threshold step at slow, 0.009 at typical and under 0.001 at fast in the sign-off run of commit dde28e5. The coefficients bench carries the quantizer's seven input stages on y. What remains is carried by the model's incomplete-settling term for OTA2.
     - y_settling (the project's own row, at most 0.2 of a threshold step at every corner), the coefficient rows, make replay
   * - E10
     - serious
     - int1_step left y bare and timed one direction; with lofas_quant on y, x1 settled in 24.0 ns at slow.
     - Matched vcmo ties, 80/160 um x1 gates, second integrator at 0.6 size, OTA2 mirror ratio 2.5.
     - int1_settling, both directions timed
