Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix that is now in the design. Figures name the bench and corner that showed them.

Integrators
-----------

First integrator output not held in p1
  Cause: with correlated double sampling the summing nodes stay on the amplifier in p1, so the charge of Cs and of the DAC reset flows into the phase-1 feedback capacitor Cp and the amplifier output moves by up to 0.15 V a side (int1_step, typical). C2 samples x1 in p1 and Ck couples x1 into the second integrator, so both saw the excursion. Found in the loop analysis before the first run.
  Fix: a transmission gate between the amplifier and the x1 node, closed in p2 only, and a 400 fF hold capacitor Cx on x1. C2 shares its charge with Cx and Ck when it samples, so it is 267 fF rather than CF2 to keep c2 = 1. A behavioural run of the loop equations with this sharing gave 66.5 to 66.9 dB SQNR against 67.0 dB without it. Superseded in size: Cx is 255 fF and the second integrator is smaller (The first integrator under the quantizer's load, below).

Summing nodes drifted above vcmi in p2
  Cause: with Cs's bottom plates only shorted to each other in p2, nothing set the summing nodes' common mode in p2, so it integrated switch charge and sat 0.17 V above vcmi (int1_step, typical). The second integrator had the same fault through C2.
  Fix: a small gate ties the shorted bottom plates to vcm in p2, in both integrators. The short still carries the differential charge.

vcmi pulled up by the hold capacitors
  Cause: Cp's summing-node plates return their injected charge to vcmi every p2. At 14 kohm from a divider on vdd this lifted vcmi, and with it the summing nodes, by 45 mV (int1_step, typical).
  Fix: vcmi now comes from a 0.56 kohm rppd divider on the references, which also keeps it off the supply.

Summing nodes above vcmi at slow
  Cause: the switch charge on the hold capacitor Cp sets the summing nodes 30 to 90 mV above vcmi (most at slow), and int1_step's first cut measured after only 10 cycles, before the common mode had settled (0.389 V at cycle 10 and 0.354 V at cycle 30, slow, with vcmi at 0.3 V). The input tail was left 0.19 V, and the integrator settled in 22.8 ns against 20.
  Fix: vcmi is set 23 mV above vrefn (0.263 V), which put the summing nodes at 0.316 V at slow after 30 cycles, and int1_step measures in cycle 23.

vcm disturbed by the hold capacitors
  Cause: Cp's output plates were connected to vcm one by one in p2, so their differential charge flowed through the ladder's mid tap, which dipped by 30 mV at each p2 (int1_step, typical).
  Fix: the two output plates are shorted in p2 and tied to vcm by one small gate, and vcm has 0.9 pF of local decoupling.

Amplifiers and bias
-------------------

OTA1 gain 43.7 dB and a mirror ratio of 1.57
  Cause: the mirror output device (8/0.2 um) sat at the edge of saturation.
  Fix: a wider, 0.6 um long mirror and 0.8 um NMOS cascodes.

OTA1 phase-1 margin 43 degrees at slow
  Cause: mid-rail transmission gates are 2.5 to 5 kohm at slow, and the gate at Cp's output plate put a pole near 60 MHz.
  Fix: 40/80 um gates on the outputs of CF1 and Cp.

Doublet in OTA1's p2 loop at slow
  Cause: the 4/8 um gate shorting Cs's bottom plates was several kohm at slow.
  Fix: 20/40 um for that short and 4/8 um per unit for the DAC shorts in p1.

OTA1 gain 42.7 dB at fast
  Cause: the NMOS cascode was in triode, because the cascode-bias drop grows 1.7 times with the constant-gm current.
  Fix: a shorter drop resistor, with the ncas diode at the cascode's current density.

OTA2 phase-1 margin 46 degrees at fast
  Cause: the light p1 load pushes its crossover to about 300 MHz.
  Fix: 0.3 um mirror and 0.5 um cascode.

Bias power 104 uW
  Fix: the vcmi divider current was cut (it has since moved to the references).

Loop benches settled at the wrong DC levels
  Cause: junction leakage through 1 Gohm DC paths moved the summing nodes to 0.44 V and the output common mode to 0.42 V.
  Fix: 10 Mohm DC paths, whose poles stay below 5 kHz.

Quantizer
---------

Preamp pair in triode at slow
  Cause: with the gates at vb = 0.84 V, a cascode biased from vdd left the pair 45 mV of drain-source voltage.
  Fix: no cascode, and input capacitors of 294 fF instead of 198 fF to keep the attenuation near 0.66.

Reference switches too slow at mid-supply
  Cause: at slow a transmission gate is about 170 kohm um near 0.54 V, and 1 to 2 um gates did not settle within 20 ns.
  Fix: 20 um tap gates, 6 um input gates and a 4 um PMOS on the vb gate.

Ladder taps not recovered within p1
  Cause: with 2 kohm segments and 294 fF input capacitors the threshold error grew with the threshold (about 0.5 mV at comparator 5).
  Fix: 1.4 kohm segments.

Latch operating point lost in two mismatch draws
  Cause: in samples 19 and 25 of the 30-sample run at slow, ngspice found no operating point for the latches ("timestep too small"), so those runs gave no value.
  Fix: the quantizer bench ramps the supply from zero in 5 ns and starts with uic, inside its first warm-up cycle. Both samples then gave 14 correct decisions, but in the next whole run sample 14 stopped on a too small timestep during the ramp. With gear integration added, all 30 samples and the six common-mode runs completed, each with 14 correct decisions (rerun of that run's decks).

Comparator offset above its budget
  Cause: the 20 um2 preamp pair is 1.23 mV of sigma at its gates, and through the input capacitors' attenuation of 0.67 about 1.83 mV at the input, before the latch. The first cut's 30-sample run estimated 1.35 to 2.44 mV from the preamp outputs alone.
  Fix: a 40 um2 pair, with two short dummies (drain and source tied) that connect each gate to the other side's drain and cancel most of the Miller capacitance, so the attenuation stays at 0.64. The 30-sample run at slow with trip points found through the latch gives 1.27 to 1.91 mV by comparator (README).

StrongARM latch where a track-and-latch is specified
  Cause: the first cut used a precharged StrongARM latch (design review D5).
  Fix: the latch nodes follow the preamp through 0.5/1 um gates while p2 is high, and a cross-coupled NMOS (8/0.5 um) and PMOS (2/0.5 um) pair, whose supply switches are off in p2, regenerates when p2 falls.

Previous decision leaked into the next
  Cause: when tracking starts, the latch nodes' charge lands on the preamp outputs, and with the larger pair it had not decayed by the end of p2, so the trip point moved about 1.1 mV with the previous decision at slow.
  Fix: half the load and tail resistance (units of 21.25 um), which keeps the gain near 7.7 at twice the current. The trip point now moves about 0.05 mV.

Slow regeneration at slow
  Cause: a 4/1 um latch pair did not resolve 0.25 to 0.5 mV at the input within 1.9 ns.
  Fix: 8/0.5 um, the same area, with an 8 um tail switch: 1.37 to 1.5 ns.

SR latch set and reset at once
  Cause: while tracking, the latch nodes sit at the preamp's level, which drove both inputs of the SR latch low.
  Fix: the SR latch is loaded through two NAND gates only while p1 is high, so th now changes early in p1 rather than in the gap after p2.

Quantizer bench: ladder start-up and reference resistance
  Cause: in the first cycle at slow the ladder taps were still 26 mV off from the cold start, which skewed the decisions at 15 mV, and the ladder's 30 uA across each 50 ohm reference source read as 1.4 mV of offset at the outer comparators.
  Fix: two warm-up cycles, and thresholds taken from the reference voltages at the ladder's ends. Each comparator now has its own input, and a binary search over eight cycles finds its trip point to 0.25 mV.

Loop benches with the track-and-latch
  Cause: in the p1 state the latches of the quantizer that loaded y are regenerative, and ota2_loop's operating point searched for minutes at slow; started on one side of each latch (.nodeset), it still failed its gmin stepping at every ac run and settled at another operating point.
  Fix: ota2_loop loads y with the comparators' inputs lumped (their 6/6 um gates and 108 fF each, seven a side, connected in p2), not with the quantizer itself. Superseded: the bench carries lofas_quant again (ota2_loop with the quantizer as built, below).

Sampler
-------

Cascode stress at turn-off
  Cause: when p1db rose, the discharge stack's middle node fell while the gate was still at 1.6 V, so the cascode saw 1.04 to 1.07 vdd.
  Fix: a weak lower device, 75 fF on the middle node and a wider cascode.

Bottom plate below ground at turn-on
  Cause: the floating bottom plate supplied the gate charge and dipped to -0.36 V.
  Fix: a pull-down held for 0.2 ns after p1d rises, through an rppd delay. It now dips 4 mV at slow.

Pass-device gate kicked above vdd by p1d
  Cause: p1d couples into the pass device's gate through its own driver while the bottom plate is at ground (46 mV at slow).
  Fix: 75 fF on that gate and narrower start and release devices. The remaining 4 mV still leave sampler_stress unmet.

sampler_stress above 1.0 (unmet)
  Three attempts are recorded (pair_ratio at typical, slow and fast for 1.2 Vpp, THD at 0.85 Vpp):

  1. First cut: 1.0217, 1.0471, 1.0218; THD -99.8, -91.1, -93.2 dB.
  2. 75 fF on the pass-device gate, 0.5 um start and release devices, a stronger and longer bottom-plate hold, a 0.5/0.25 um lower discharge device: 1.0030, 1.0039, 1.0022; THD -100.0, -100.0, -81.3 dB.
  3. As attempt 2 with a 0.5 um long lower discharge device, to win back THD at fast: 1.0030, 1.0039, 1.0022; THD -82.4, -86.3, -102.3 dB. The cell is left here.

  What remains are millivolt excursions on nodes that sit exactly at a rail in normal operation (the pass-device gate 4 mV above vdd at turn-on, the discharge stack's middle node 3 mV above vdd at turn-off, the bottom plate 4 mV below ground), and the clock inputs themselves leave the rails by 0.0002 vdd, so margin below 1.0 was not reached with this topology.

THD sensitive to the discharge device length
  Cause not found: a 0.25 um lower discharge device gave -81 dB at fast, and 0.5 um gives -82 dB at typical. Every corner is rechecked after a change to that device.

Modulator bench
---------------

Operating point never converged
  Cause: the clocked core has no operating point, and gmin stepping ran for 10 minutes without an answer.
  Fix: the run starts with uic and the supply ramps from zero in 10 ns, which also exercises the bias start-up.

Run time of 40 CPU minutes at typical
  Cause: default tolerances with a 0.5 ns TMAX and about 750 devices, 150 of them rppd bodies.
  Fix: gear integration with reltol 5e-3 and trtol 20 and a 1 ns TMAX (the first 500 ns took 85 CPU seconds, against 246 with the defaults on the earlier netlist, and gave the same codes as reltol 2e-3), single rppd bodies in the comparators and the ladder, and DAC drivers with inverters in place of two NOR gates.

Loop stuck at code 3
  Cause: the logic in d_cosim stopped seeing changes on its inputs, so sel froze and the integrators saturated. The inputs reached the logic again only when their digital nodes had a second receiver. The cause inside ngspice was not found. Separately, the stock vlnggen shim frees its Verilator context at the end of setup and runs the model on a dangling context.
  Fix: a bridge that records the logic's inputs as a second receiver, and the project's own shim, which keeps the context for the model's lifetime.

First integrator settles in 21.3 ns at slow (first measurement, superseded)
  int1_step measures the x1 error against its value at the end of p2. At slow the error passes zero at 14 ns, overshoots by 1 mV (0.35% of the 0.29 V step) and decays with a time constant of 3 to 4 ns, so the last 0.1% crossing comes at 21 ns against 20. Typical (13.9 ns) and fast (8.2 ns) meet the row. Five attempts are recorded, all at slow:

  1. First cut, measured after 10 cycles: 22.8 ns, with the summing nodes at 0.389 V and 0.19 V on the input tail.
  2. vcmi lowered to 0.263 V and the step measured in cycle 23: 22.5 ns, with 0.25 V on the tail.
  3. The x1 gate widened from 10/20 to 40/80 um (a 10/20 um gate is about 5 kohm near 0.6 V at slow): 21.3 ns.
  4. x1's common mode moved from 0.54 to 0.5 V (vcmo), because a 40/80 um transmission gate measured 0.65 kohm at 0.55 V but 21 kohm at 0.65 V at slow: 21.4 ns.
  5. vcmo decoupling raised from 2 to 9.6 pF, to rule out the references: vcmo moved 6 mV over the window and vcmi and vcm less than 1 mV, and the time stayed at 21.4 ns, so the change was taken out again.

  The tail comes with a 3 to 5 mV common-mode drift of the summing nodes and both x1 sides during p2, so a common-mode to differential conversion through the unequal resistance of the two x1 gates (one side near 0.62 V, the other near 0.40 V) is the likely cause, with the current mirror's pole-zero doublet as the other candidate. Neither was confirmed. Bootstrapped switches at the integrator outputs, as in the reference design's integrators, were named as the next step. The measurement itself was later found to understate the time (next section).

Corners, the coefficients and the drawn first integrator
--------------------------------------------------------

Transmission gates in their dead zone at slow
  Cause: at slow (ss, 1.08 V, -40 C) a transmission gate's resistance peaks at a level that depends on its finger width (narrow-width effect), measured with 1 mV across: one 40 um finger is 0.25 kohm at 0.5 V but 22 kohm at 0.65 V and 132 kohm at 0.7 V, and a 1 um finger is 59 kohm at 0.5 V and 115 kohm at 0.55 V. C2 sampled x1 (0.44 to 0.56 V) through 1/2 um gates, and the x1, CF1 and Cp gates were single 40 um fingers that x1 crossed in a large step (design review D1).
  Fix: every wide gate in the signal path is drawn in NMOS fingers of 5 um or less, with PMOS fingers twice that (40/80 um in eight fingers is at most 1.8 kohm from 0.3 to 0.8 V at slow), C2's gates are 10/20 um in two fingers, and the common-mode ties of Cp and C2 are 4/8 um (Cs's became a matched 10/20 um pair, below). lofas_tgate takes a finger count for this.

int1_step measured against a moving value
  Cause: the error was taken against x1 at the end of p2, and at slow x1 was still moving there (design review D4). With the measured p2 held for 150 ns and the settled value taken over its last 10 ns, the slow figure of the first cut is 57.2 ns, not 21.4 ns.
  Fix: the held p2 and the measurement in scripts/int1_step_post.tcl. The row is unmet at slow (next entry).

Slow tail of the first integrator at slow
  Cause, in part: the 0.5/1 um switches of lofas_cmfb1 let its refresh capacitors follow a large output step with a 20 to 30 ns tail, and the common-mode control that rode on them reached x1 through the unequal output impedances at large swing. Widening them to 4/8 um took int1_step at slow from 57.2 to 42.9 ns. A tail of 0.2 to 0.4 mV with a time constant near 40 ns remained through five recorded attempts (doc/attempts, int1_settling_1 to _5).
  Cause of the rest: Cs's bottom plates had one common-mode tie, on csbp, through a gate in its dead zone at 0.53 V. Its current reached csbn only through the short, whose resistance turned it into a differential voltage that decayed with the common mode (about 45 ns) and reached x1 through Cs.
  Fix: a matched pair of ties and a 40/80 um short (attempt 6). The tail then went, and the main settling at slow (25 ns) was over the limit, because the bias units carry 8 uA at slow instead of 14: OTA1 carries half as much current again, with a wider input pair and PMOS half, and vcm and vcmo have larger capacitors. int1_step at slow reads 18.9 ns with OTA1 drawn again, against 20 (aim 15, not reached).

OTA1 scaled as a whole
  Cause: with every width and current of OTA1 times 1.5, its p1 margin at fast fell to 54.2 degrees, because the mirror pole stayed where it was while the crossover rose.
  Fix: the NMOS mirror and cascodes keep their widths and run at the higher current, which moves their pole up with the crossover: 58.1 degrees at fast and 57.7 at slow with OTA1 drawn again.

OTA1's p1 margin at ss with fast passives (crossed corner)
  Cause: with OTA1's current raised for int1_settling, ota1_loop at ss, 1.08 V and -40 C with the fast passives read 51.6 degrees in p1 (52.4 on the schematic). In p1 the amplifier is closed through Cp, and Cp's 40/80 um output gates sit near 0.51 V there, where only their NMOS conducts (0.85 kohm with 1 mV across). That resistance in series with Cp puts a pole near the p1 crossover: widening those gates to 80/160 um gave 8.1 degrees, and doubling the summing-node switch 1.1. A 0.5 um mirror had given 55.0 degrees on the schematic, less than the drawn leaf loses, and was not kept.
  Tried and not kept, each against its own runs: an NMOS-only output switch of 80 or 120 um (margins met, but int1_settling at slow 19.8 and 19.9 ns, the NMOS being 7.5 kohm at 0.60 V, and the summing nodes pulled 25 to 35 mV down by its unbalanced charge); 80/80 um gates (19.2 ns); 80/160 um gates (all margins met and 18.9 ns, but the coefficients at fast missed b1_ends at 1.86% and r_ends at 1.22%, because the gates' signal-dependent charge at the p1 edge doubled with their width and reaches the summing nodes through Cp).
  Fix: a p1-only load of one unit (150 fF) across the amplifier outputs, through 10/20 um gates, its plates shorted and held at vcmo in p2. On the drawn leaf the p1 margin at ss with fast passives is 58.1 degrees; the locked corners read 67.6, 64.3 and 63.0 in p1, int1_settling at slow 18.87 ns, and the coefficients at fast improved at every end but c2's (0.77 to 0.80%) (runs made in a clone of commit 4b20011 with the change alone).

Quantizer bench stopped at a crossed corner
  Cause: at ss with fast passives and y at 0.59 V, the run stopped on a too small time step at vrefp during the 5 ns supply ramp with uic.
  Fix: a 10 ns ramp, within the two cycles that the bench already gives the ladder to recover.

Crossed-corner job on a mismatch row
  Cause: scripts/crossed.tcl ran the quantizer with no at value to judge quantizer_decisions, a Monte Carlo row that runs at slow alone, so signoff printed no such row and every such job counted as failed.
  Fix: the crossed quantizer runs are judged by quantizer_cm at each end of y's common mode, whose decisions are the same 14.

OTA1's phase-1 margin with the real integrator
  Cause: with the loop bench on the real lofas_int1, a static p1d leaves the bootstrap capacitors uncharged, so the input switches sat at a gate of vdd instead of vin + vdd, Cs hung on the summing node through several kohm, and the p1 margin read 54.7 degrees at slow.
  Fix: the bench holds vdd across each bootstrap capacitor in the p1 state (a source across the capacitor's plates), as it carries through p1. The slow p1 margin then reads 64.8 degrees.

OTA2 with OTA1's lengths
  Cause: scaled as a copy of OTA1 (0.6 um mirror, 0.8 um cascodes, half the widths), OTA2's p1 margin in the real second integrator was 54.7 degrees at fast, because its p1 loop crosses near 230 MHz (design review D9).
  Fix: none; the shorter mirror and cascodes are kept, with the reason in the cell.

Coefficients bench without an operating point
  Cause: with the quantizer on y, the run found no operating point (its latches), and started from a supply ramp it would have run for about 26 minutes at slow.
  Fix: the coefficients bench loaded y with nothing, so the second integrator's settling into the quantizer's input capacitors was not in its figures. Superseded: it now carries the quantizer's seven input stages (below).

Coefficients fit that could not see r
  Cause: the first coefficients bench fitted one period of a sine driven with the ideal loop's codes. There y follows g v, so the r y term could not be told from a1 v, and the first equation had no term for the first integrator's leak (about -0.02 a cycle at typical and -0.03 at fast), which biased a1 and b1 at their ends. r read 29 to 142% off its design value.
  Fix: holds of y at +0.5, 0 and -0.5 full scale with identical codes and inputs, so that cycle j of the outer holds compared with cycle j of the zero hold leaves r y alone, and leak and offset terms in both equations (printed, not judged).

Memory of the moves in the holds
  Cause: the first cycle of each hold still carries about 6e-4 of full scale from the move before it, with a different sign for each hold.
  Fix: that cycle is left out of the comparison, which took the leftover error from 1.9e-4 to 3.1e-5 of full scale at typical.

Charged floating plates at the start of the coefficients run
  Cause: at slow the operating point fails and ngspice's transient fallback leaves the plates that float while the clocks are off (Cp, Cs's bottom plates, Cr, C2) with differential charge, which the first cycles flushed into x1 as a 0.08 full-scale jump. The open-loop plan then drove y to 1.28 full scale.
  Fix: .ic on every such plate with no differential charge, and a short first run of the warm-up whose final state starts the plan of the main run; the main run must find that state again within 1e-3 of full scale.

r between y's ends at slow
  Cause: Cr samples y through gates of 0.5/1 um, and y's sides sit between 0.39 and 0.69 V, across such a gate's dead zone at slow (about 280 kohm near 0.55 V against Cr's 27 fF, three time constants in p1d). Cr therefore took a fraction of y that depended on its level, and r read 1.35% apart between y's ends (limit 1), with the bench's own uncertainty at 0.71%. The gap came mostly in the cycles after a falling input step, which first pointed at the input path. Runs of the coefficients bench at slow on the schematics settled it: with Cr's seven switches ideal the gap was 0.09%, and with an ideal input switch in place of lofas_boot it was 0.55%. A run with reltol 1e-5 read 1.25%, so the gap was not numerical.
  Fix: Cr's y gates are 2/4 um in two fingers. ``signoff sim signoff/lofas.toml coefficients`` on commit 5e9b95e, with the drawn leaves, read r_ends 0.60%, 0.33% and 0.65% at typical, slow and fast (uncertainty 0.13, 0.66 and 0.34), and r 1.46%, 0.62% and 0.60% from its design value. The sign-off run on commit 8520605, with the p1-only load (above), read 0.54%, 0.32% and 0.25%. Gates of 1/2 um left the slow record with y beyond its range (next entry).

Coefficient records that leave their range
  Cause, in part: the record is planned open loop from the design coefficients and the warm-up's end state, and the first integrator's offset (about 1.3e-3 of full scale a cycle at slow) is not in the plan, so y drifts as the record goes on. Two runs outside CI at slow ended with y beyond 0.8 of full scale and no figures: Cr's gates at 1/2 um (y[38] = 1.06, late in the record, as such a drift would give) and all cells as schematics (y[6] = 1.5, early, which the drift does not explain; not found).
  Fix: none yet. The bench fails such a record rather than fitting it. The runs on the drawn leaves named above stayed in range.

C2 enlarged on a biased fit
  Cause: C2 went from 267 to 287 fF on the first fit's c2 of 0.945 at slow. With the leak terms the bench read 1.04 at typical and 1.06 at fast, 5.9% over, which missed coefficient_c2 at fast.
  Fix: C2 is 13.6 um square (about 279 fF); c2 is then 0.9%, 1.8% and 3.2% from its design value at slow, typical and fast. Superseded in size with the rest of the second integrator (below).

Modulator runs over their time-out
  Cause: with the extracted leaves and the track-and-latch comparators a modulator run takes about 20 CPU minutes, and in the sign-off run on commit 145f2d1, with other simulations sharing the machine, all six reached the bench's 30-minute limit and gave no value.
  Fix: the modulator bench's limit is 60 minutes. The run time itself is still over its goal (README).

Every finger of the drawn amplifier simulated on its own
  Cause: Magic extracts each gate finger as a device, so the drawn OTA1 entered every deck as 194 devices against 13 in its schematic, and a PSP device costs about 12 us a Newton iteration. The first 10 cycles of the modulator at typical took 98 s of analysis with OTA1's schematic against 110 to 132 s with the extracted leaf, in runs that shared the machine with others.
  Fix: OTA1's netlist is the project's own extraction (scripts/extract.tcl), flattened and with parallel fingers merged into one device with m, 17 devices in all. Its first cut left out pre_layout=0, so the model added its own fringe capacitance on top of the extracted wiring and the three margins of lofas_ota1 read 1.5 degrees low; with it the three margins of lofas_ota1 equal those on signoff's extraction to 1e-4 degree. The same 10 cycles took 92 s against 117 s on the old netlist, run side by side. The bootstrapped switch keeps signoff's extraction, because Magic read from its GDS gives no device for the rppd delay resistor.

Kit-tolerance record too slow
  Cause: the tolerance record (design review D7) first ran the modulator at the header's reltol of 1e-4, which was projected at over two hours a run.
  Fix: it runs at ngspice's default reltol (1e-3) and trtol (7).

Kit-tolerance record (design review D7)
  ``make tolerance`` ran the modulator at typical for dc_in = +0.5 and -0.5 twice in the work tree of commit 6c0a5a4, once with the bench's reltol 5e-3 and trtol 20 and once with ngspice's defaults, and compared every code. The first 36 cycles agree at both inputs. From cycle 37 on, 42 of the 96 codes differ at +0.5 and 9 at -0.5: a decision near a threshold goes the other way, and the loop then follows another sequence with the same mean. The 64-cycle means are 0.49554 (bench) and 0.50000 (defaults) at +0.5, one code step in the sum, and -0.50000 in both at -0.5. So the bench's tolerances move main_typical and main_corners by up to 0.0045 of full scale, 15% of their limit, and the bench keeps them because a run at the default tolerances took 1.7 times as long (37 against 22 minutes, the four runs side by side). A figure from the modulator bench carries that uncertainty.

Kit-tolerance record restated (design review E8)
  Cause: the record above compared reltol alone, because the XSPICE devices forced trtol to 1 in both of its runs.
  Record: ``make tolerance`` ran again on commit 1129e42 at typical, the bench's deck (reltol 5e-3, xtrtol 7) against reltol 1e-3 with the forced trtol of 1. The 64-cycle means after 32 cycles were 0.50446 and -0.50000 with the bench's tolerances and 0.49554 and -0.50446 with the tight ones, so the mean errors were 0.0045 and 0 against 0.0045 and 0.0045 of full scale, two code steps apart at +0.5 and one at -0.5. The codes differ from the first cycles on (69 and 65 of 96), as a chaotic loop's do under any change of step. The run at +0.5 took 542 s of analysis with 15670 accepted and 888 rejected time points against 1905 s with 41894 and 11866.

Loop benches under the drawn leaves' own configurations
  Cause: a configuration of kind analog lists only its own leaf, so the other cells that ota1_loop and int1_step use were missing ("unknown subckt lofas_ladder", then lofas_bias and lofas_clk).
  Fix: the decks include every leaf they use; signoff drops those copies where the cell is listed.


The model, the logic and the second integrator's settling
----------------------------------------------------------

y still settling when the latches decide
  Cause: the seven comparators' input stages load y with about 1 pF a side in p2 (294 fF in series with the preamp gate, 145 fF a comparator in an ac run of lofas_cmp_front at slow), and OTA2 had half of OTA1's current. The y_settle bench, which steps y by the largest in-range step with the quantizer as built as its load, read y 49 mV (0.53 of a threshold step) short of its settled value where p2 falls at slow (design review E9). With OTA2 at twice its current, the same run read 19.9 mV with the quantizer on y, 0.9 mV without it, and 0.4 mV with the quantizer's inputs held apart from y on fixed levels.
  Tried: OTA2 at 2 times its current with lofas_cmfb2 scaled read 19.9 mV, at 2.6 times 11.8 mV and at 3 times 11.2 mV (both with lofas_cmfb2 unchanged, whose sense plates then left y's common mode 90 mV below vcm); with OTA2 at 2 times, 10/20 um input gates in the comparators read 21.3 mV, the Miller dummies removed 22.1 mV, 1 pF on the preamp tail 19.3 mV, and the integrators' vcm taken from a second ladder 20.8 mV, so none of these is the cause. With only the three middle comparators on y it read 5.4 mV and with only the outer four 8.3 mV. The error falls more slowly than OTA2's current rises, and its cause beyond the load itself was not found.
  Fix: OTA2 carries 21 bias units (270 uA, as OTA1) with 1.2 times lofas_cmfb1's capacitors in lofas_cmfb2: 13.8 mV (0.16 of a step) at slow in the run of y_settle on the copy that was kept, under the project's own row of 0.2 at every corner. Power at typical rises by about 0.6 mW. The model carries what remains through OTA2's settling term, and the replay shows whether it does. Superseded: OTA2 runs 18 units into a mirror ratio of 2.5 at the same supply current, and the second integrator is smaller (The first integrator under the quantizer's load, below).

Coefficients under the quantizer's load
  Cause: with the seven input stages on y (lofas_cmp_front, split out of lofas_cmp so that the bench needs no latch operating point) and OTA2 at 2 times its current, coefficients at slow read k 7.5% and c2 4.0% low, as y's late settling predicts.
  Fix: OTA2 at 3 times its current, as above: k 4.6%, c2 2.3% and r 1.7% from their design values at slow (limit 5). Superseded with the resizing below, after which k reads 1.4% and c2 3.0% at slow.

Loop benches' lumped quantizer load
  Cause: ota2_loop and the model's OTA deck stood in for the comparators' inputs with 7 x 108 fF, taking the preamp gate as 170 fF. An ac run of lofas_cmp_front at slow reads 145 fF a comparator at 10 MHz.
  Fix: 7 x 145 fF (a 26 um square capacitor a side) in both decks. OTA2's margins with it and 21 units: 77.2, 73.6 degrees (dm, slow and fast) and 80.8, 78.7 (cm). Superseded: both decks carry lofas_quant (below).

int1_step started from a supply ramp
  Cause: the deck reached its operating point only through ngspice's transient fallback (design review E7), and a solved operating point with stated charges (.ic) failed as well.
  Tried: seven cycles from stated charges read 51.6 ns at slow, because y left its range (-1.1 of full scale) and the kicked vcm and vcmo crept back through the held phase; one cycle read 37.9 ns with the summing nodes at 0.12 V, because their common mode, which the switch charge sets over many cycles, had not settled.
  Fix: the supply ramps from zero, the plates start from stated charges (uic), eight idle periods let the bias settle, and 23 cycles run as before with a step limit of 0.5 ns. On the cells with OTA2 at 2 times its current the new deck read 8.71, 17.10 and 6.85 ns at typical, slow and fast against 8.92, 19.26 and 4.75 ns from the old deck (steps of 291, 285 and 291 mV against 291, 281 and 257 mV), and 17.27 ns at slow with the old step limit of 0.2 ns. The old deck's state after its transient start differed from the new one's, so the figures differ by up to 2 ns; both are inside the limit of 20 ns. The new deck takes 2.3 CPU minutes at slow against 7.0.

Sampler started from a supply ramp
  Cause: the floating bootstrap capacitors gave the deck no operating point, so it went through the transient fallback (E7).
  Fix: the supply ramps from zero with uic, and the first off phase charges the capacitors. thd_db at 0.85 Vpp read -85.68, -85.74 and -104.22 dB at typical, slow and fast against -85.7, -85.7 and -104.2 in the sign-off run of commit 8520605.
  Tried for run time and not kept: reltol 1e-3 (206 against 330 CPU seconds at typical, but THD moved by 0.4 dB and pair_ratio from 1.0045 to 1.0054); a step limit of 5 ns or none (about 7% less, the time steps being set by the clock edges); the complementary phases made by controlled sources from the true ones (14% less, not worth a new comparison at every corner).

Modulator deck's trtol forced to 1
  Cause: with XSPICE devices in a deck ngspice forces trtol to 1, so the deck's trtol of 20 never applied and each run took about 18 CPU minutes (design review E1, E8).
  Fix: ``set xtrtol=7`` before the analysis. On commit 1249a27's cells, each corner's two runs took 17.3 to 17.8 CPU minutes. The 64-cycle means at +0.5 and -0.5 were 0.49554 and -0.50000 at typical, 0.50000 and -0.49554 at slow, 0.50000 and -0.49554 at fast, against 0.49554, -0.49554, 0.50000, -0.49554, 0.50000 and -0.50000 in the sign-off run of commit 8520605: every mean within one code step (0.0045 of full scale) of the tight run.

Planted model fault that the model did not see
  Cause: the first fault drew OTA2's tail at 8.4 um instead of 84 um. OTA2's p2 crossover fell to 8.5 MHz, but the model's SNDR at typical stayed at 65.8 dB, because its settling term leaves the integrator's state whole and moves only what the quantizer and Cr see. A bootstrap capacitor drawn at 8 um instead of 18 um moved the sampler's third harmonic to -90.4 dB and the SNDR not at all.
  Fix: the fault draws Cr at four times its area (r about 0.05): 55.8 dB at typical, caught by model_sndr_nominal.

Model parameter decks
  Cause and fix, each met while the decks were built: OTA2's gain read 58 instead of 280 under one mismatch draw, because the static ac deck had no dc feedback and the offset pushed the output off its operating point (a 10 Mohm dc path from each amplifier's output to its summing node, crossovers unchanged); the noise deck reached its operating point only through the transient fallback once its probes were added (the same dc paths, made noiseless); cap_cmim's series resistance sets a flat noise floor above about 100 GHz (the sweep stops there, and each end may hold at most 5% of the variance); the first spur comparison read +5 to +7 dB on noise alone, because it took plain DWA's largest noise peak against pseudo DWA's value at the same bin (with no tone clear of its floor, each record's own largest lobe is compared); spice::compose replaces a whole .param line when its first name matches, which dropped a second name (one parameter a line).

Model's one-step error of y over a tenth of an LSB in the replay
  Cause: in the sine replay of commit 2d714d8's records the model's equations, with its own parameters at each corner, predicted y one cycle ahead to 0.16, 0.13 and 0.19 LSB at worst (typical, slow, fast), while the linear equations fitted on the same record left 0.0006 to 0.004 LSB. The replay carried neither the model's settling terms nor the units as the pointer selects them, the capacitor deck read x1's and C2's bottom plate's junctions unbiased, the model's second-integrator leak counted every capacitor on OTA2's summing node instead of C2's share alone (leak2 0.0115 against 0.0048 at typical), and the charge that the p2 switches leave on x1's hold capacitor and on CF1's floating plate was in no parameter.
  Fix: the replay runs the model's own equations, the capacitor deck reads the biased junctions and both held charges on small powered copies (x1_hold_gain, cf1_hold_gain), and the leak counts C2's share: 0.110, 0.128 and 0.086 LSB after three recorded attempts (doc/attempts/replay_one_step_1 to _3). What is left is mostly k, OTA2's unsettled part of y under the quantizer's load, and stays in signoff/pending. Met while this was built: a powered core in the capacitor deck solved its operating point again for every ac run (50 s each at slow), so the core stays unpowered and the bias is read on the copies; the copies' operating point was singular at slow because the bootstrapped switch's inner nodes float (``.option rshunt=1e12``); driving the quadrature plates at once read the C2 short's off conductance as 250 fF at fast (single plates, copies driven in antiphase); x1 held by a source instead of OTA1 read the hold gain at +4.9% against +1.3% (the driven copy was kept); and the replay's first step, with OTA2's unsettled part of y at zero, erred by 0.016 FS on the model's own run (eight cycles carry the hidden state before the first scored step).

Loop dead zone at small inputs
  Cause: with the resonator the loop filter has no pole at dc, and the model's output below about -65 dBFS settles into a fixed alternation of codes 3 and 4 that carries none of the input (doc/sndr_sweep.rst: the tone reads 50 dB low at -70 dBFS and is gone at -75 dBFS). The ideal loop equations alone, without noise, do the same, and the model's sampled noise (about 290 uV rms) does not break the cycle out; ten times that noise does.
  Fix: none yet. The datasheet states the lower end of the input range, and the vibration channel's smallest tones need dither or a loop filter with a pole at dc. No transistor run at such a level has been made. With the model of commit ece9491 (C2's share of OTA2's leak, the held charges of p2's switches) the sweep of commit ec6fecc passes the tone down to -80 dBFS (SNDR -7.5 dB there); which of those changes ended the alternation was not examined. The sweep of commit 8520aef, with the resized second integrator, reads the tone at -77.7 dBFS for -80 dBFS in (SNDR -11.3 dB) and within 2.3 dB of the input at every level below -65 dBFS.

CI within its budget
--------------------

int1_step measured with y on its rail
  Cause: after eight idle periods with the clocks off, the bench's first selecting cycle moved x1 by a full step, so x1 swung between -0.3 and 0 V and y, which integrates x1's mean, ran to -1.0 V (its range in the loop is 0.36 V) within eight cycles and came back through the resonator. The measured step thus fell at a point of that slow swing that depended on the number of cycles: 16.81 ns at slow after 23 cycles, 18.62 ns after 35 and 23.08 ns after 47 (runs by hand of the deck of commit 3937469). The summing nodes' common mode also drifted during the idle periods (0.62 V) and took about 30 cycles to settle to 0.27 to 0.29 V.
  Fix: p1 is held through the idle periods and the first selecting cycle carries code 5, so x1 swings between -0.14 and +0.16 V and y between -0.12 and +0.33 V. The figure then reads 17.86 ns at slow after 23 cycles and 17.70 ns after 35 (18.47 ns after 15), so 23 cycles stay. The row's figure at slow rises by about 1 ns against the old deck's.

Modulator means one code apart between two runs
  Cause: CI extracts lofas_ota1 in every run, and magic writes its 96 wiring capacitors in an order that follows memory addresses (three extractions of one GDS gave three orders; two with address randomisation off were identical). ngspice sums the same matrix in another order, and the chaotic loop's codes parted at cycle 15 in one pair of runs and at cycle 96 in another, so the 64-cycle means at slow and +0.5 differed by one code. One netlist run twice gave the same codes and time points.
  Fix: scripts/extract.tcl sorts the extracted elements, each capacitor with its two nodes in order, and numbers them again. Two extractions now give the same file byte for byte.

Loop benches under a mismatch draw
  Cause: the summing nodes of ota1_loop and ota2_loop had no dc path but 10 Mohm to vcmi, so under a draw each amplifier's offset drove its output to the rails (OTA2's gain 35 to 62 V/V at slow); at fast the same resistor let leakage lift OTA1's summing node 17.7 mV above vcmi.
  Fix: a dc-only feedback path around each amplifier (a controlled source behind 1 kH a side), which holds each output at its offset and the summing nodes at vcmi. Margins without a draw moved by 0.015 degrees or less at typical and by 0.16 degrees at fast (the operating point), and with two draws at slow the outputs carry 0.4 to 5 mV of offset and OTA2's gain is 51 dB. ``.option noopiter`` takes the operating point straight to the gmin stepping that it already ended in.

DAC units coupled unequally to the two top lines
  Cause: each unit's bottom-plate route crossed other units' top-plate lines, 0.07 to 1.6 fF a unit, and at an 11.8 um row pitch each top plate above or below a unit coupled about 0.07 fF to its bottom plate, which no centred plan gives every unit of a side alike. The units' differential weights spread by 0.23 to 0.29% (one sigma), about three times the kit's random spread. A narrow vss strip over the tracks still left 0.035 to 0.065 fF a line crossed, because Metal4 sees TopMetal1 wherever no Metal5 lies between them.
  Fix: a 15 um row pitch, vss Metal5 around every unit and under the whole length of each top line, and each route leaving through its own row gap next to its own plate: 0.005 and 0.007% (p and n sides), and the two sides' means equal. The cell grows from 7094 to 8513 um2, the top lines' capacitance to vss from 24 to 49 fF, and int1_step at slow on the lofas_dac configuration read 16.63 against 16.53 ns (old bench).

Tolerances and step limits for run time
  Cause: CI took 240 to 278 CPU minutes against 200 (design review E1). Each change below was judged on the figures that the bench prints, against the deck it replaces, at slow unless said.
  Fix: sampler, a 2 ns step limit instead of 1 ns: THD -81.30 against -81.29 dB and pair_ratio 1.00570 for both at 1.2 Vpp, 217 against 308 CPU seconds. y_settle, 1 ns instead of 0.2 ns: y_error_fraction 0.1606 against 0.1613, 112 against 170 s. quantizer and the model's trip deck, reltol 1e-3: every decision and every trip point of two mismatch samples at slow as before, and at typical and fast the trip points of the common-mode runs one search step (0.25 mV) apart in one to three comparators, with the smallest preamp output within 0.3 mV; 32 against 55 s a run. coefficients, reltol 3e-4: 588 to 629 against 808 s a run; the errors moved by 0.03 points or less at fast, by up to 0.24 at slow (r_ends, 0.81 against 0.57, whose own uncertainty is 0.64 to 0.84 there) and by up to 0.23 at typical, where the warm-up also left y at -0.13 instead of +0.01 of full scale. modulator, xtrtol 20 with a 2 ns step limit: 11.3k to 12.0k accepted time points against 15.2k to 16.0k in the sign-off run of commit 2d005aa, and the 64-cycle means at every corner and both inputs within one code step of that run (errors 0, 0, 0 at +0.5 and 0, 0.0045, 0 at -0.5, typical, slow, fast).
  Tried and not kept: sampler at reltol 3e-4 (THD moved by 1.2 dB); sampler with a 5 ns step limit (no saving over 2 ns); coefficients at reltol 1e-3 (65% less, but the warm-up state moved by 0.06 of full scale and r_ends by 0.5 points); coefficients with a 2 ns step limit (no saving; the steps are set by the switching); int1_step with a 1 ns step limit (no saving, 0.5 ns off the figure) and with 11 cycles (25.2 ns at slow with the old deck, not settled); the modulator with a 5 ns step limit (6% fewer time points, the same means, no saving that the CPU count could tell from the machine's load); ngspice's klu solver (run side by side with the default one: 467 against 475 s for the modulator at typical and 268 against 273 s for int1_step at slow, the same time points, and the quantizer's run at slow stalled).

Coefficient runs last in the sign-off run
  Cause: signoff starts runs in the order of the rows, and the coefficients bench's rows, being the project's own, came after every locked row. In the sign-off run of commit 2d005aa its three runs, the longest after the modulator's, started 26 minutes after lofas's first run and ended the spec check 16.5 minutes later.
  Tried: the ten rows in a file of their own, included ahead of the locked limits. signoff still starts the rows of the configuration's own NAME.limits.toml first (a test configuration of two command benches showed it), and the sign-off run of commit 82bc3f8 started the modulator first as before. The rows went back into lofas.toml, since the file of their own changed nothing.
  Fix: none for the order. Each leaf's configuration runs with one core beside lofas (``make signoff``, ``-j 1``, under which signoff still runs two of its runs at a time), so the machine is shared by about 16 runs at the start instead of 20, and the coefficient runs are shorter (reltol 3e-4, above): 9.0 to 10.3 minutes of wall time each in the sign-off run of commit 82bc3f8 against 13.3 to 16.6 before, both under load.

The first integrator under the quantizer's load
-----------------------------------------------

int1_step with y bare and one direction timed
  Cause: the bench put lofas_int2 on x1 but left y without the quantizer, with a lone ladder for vcm, and timed only code 0 after code 7. With lofas_quant on y as in lofas and both directions of the largest step timed, the design of commit a999000 read 24.0 ns rising and 23.1 ns falling at slow (signoff sim on commit 3dc36b4), and 24.3 ns in the lofas_dac configuration. With y bare the falling step alone read 20.1 ns.
  Fix: int1_step carries lofas_quant with each th on a logic input pin, holds the p2 of code 0 after code 7 for 150 ns and then the p2 of code 7 after code 0, and scripts/int1_step_post.tcl times each held phase against its own last 10 ns and reports the worse. The deck takes about 350 CPU seconds at slow against 170.

x1's tail from the second integrator's summing nodes
  Cause: in p2 the quantizer's input stages are about 55% of y's load (the loop gain of ota2_loop at 10 MHz rose by 7 dB at slow when its lumped stand-in for them was removed), so y settled with a time constant near 5.6 ns at slow. The summing nodes s2 carry about 0.17 of y's error, and s2's tail reached x1 through Ck: x1's error was 0.165 of s2's through the whole tail (int1_step at slow with s2, y and x1 saved).
  Fix: the second integrator at 0.6 of its size (CF2 120 fF, Ck 248 fF, C2 154 fF), which cuts what reaches x1 in proportion, and OTA2 with a mirror ratio of 2.5 on 18 bias units instead of 2 on 21, the same supply current, for 0.8 dB more loop gain at 10 MHz at slow.
  Tried and not kept, each at slow with the quantizer on y: 24/24 um comparator input gates (25.5 ns, more junction on y); comparator input capacitors at half area (22.6 ns, and the offset grows); C2's p2 gates at 8 um (24.2 ns); OTA2 doubled, for diagnosis (19.4 ns rising, 23.7 ns falling); the second integrator at half size (y_settling 0.213 at slow against 0.2 with OTA2 as it was, because OTA2's own input capacitance then takes more of the feedback factor); a mirror ratio of 3 on 16 units (int1_step 18.4 ns and y_settling 0.15, but c2 1.16% apart between x1's signs at fast, against at most 1, with a larger residual in the y equation); comparator tap gates of 10/10 um in two fingers (18 fF less on y a comparator, but one mismatch sample at typical stopped on a too small time step at the end of the quantizer bench's supply ramp, which the 20/20 um gates pass).

The falling step slower than the rising one
  Cause: the first amplifier's output common mode drifted through p2, and the two sides' x1 gates (40/80 um, up to 1.8 kohm at slow), at different levels, turned that drift into a differential tail of about 0.3 mV on x1. The drift came from vcmo: Cp's output plates (2.1 pF) were tied to vcmo by one gate on cpop, and the short between them takes tens of ns to equalize, so in each p2 vcmo took a charge of the sign of the p1 output: it rose by 9 mV in the p2 of the rising step and fell by 12 mV in that of the falling one (y bare, slow). CL and C2's bottom plates had one-sided ties too. With vcm and vcmo held by ideal sources, for diagnosis, the falling step still read 21.5 ns, because then nothing offset OTA1's own slower falling tail.
  Fix: matched ties on both plates of Cp, CL and C2 (falling step 19.2 ns against 20.1 with y bare), x1's gates at 80/160 um in 5 um fingers (rising 16.3 against 17.4 ns with y bare) and Cx at 255 fF (0.8 ns less on the falling step with the quantizer on y). With the second integrator and OTA2 as above, int1_step at slow read 18.1 ns rising and 18.9 ns falling.
  Tried and not kept: CF1's gates at 80/160 um as well (rising 18.3 ns against 16.3 with the x1 gates alone, y bare), more capacitance on the amplifier's output.

c2 and k at the new sizes
  Cause: the wider x1 gate leaves more charge on the held x1 where it has more overdrive, so c2 rises from slow to typical (1.03, 1.10 and 1.08 at slow, typical and fast in one candidate), and OTA2's finite gain left k 2 to 5% low with Ck at twice CF2 in the same candidate.
  Fix: C2 2.5% under its share-corrected value and Ck 3.4% over twice CF2, which centre both across the corners.

ota2_loop with the quantizer as built
  Cause: the loop margins are to be taken with the quantizer as built on y, and the lumped stand-in was kept only because lofas_quant gave the deck no operating point. For one candidate at slow the lumped deck read 73.8 and 82.7 degrees (differential, common mode) and lofas_quant 74.4 and 82.2.
  Fix: ota2_loop and the model's OTA deck carry lofas_quant, with 1 Gohm from each preamp gate of the p2 state to vb, which p1 would otherwise reset, and .nodeset on the latch nodes of the p1 state. The gate paths give the operating point (without them the slow run put y near the supply and had not ended after ten minutes); the nodesets only shorten the search, and the same set on the p2 state changed neither a figure nor the time. The plain Newton run must not be skipped: gmin stepping from its end converges at every corner in under a minute and a half, from the start it failed at typical and fast and fell to source stepping.

Coefficients bench started from railed outputs
  Cause: at slow the bench's operating point fails and ngspice's transient operating point replaces it. For one candidate (the second integrator at half size, 10/10 um tap gates, mirror ratio 3) it left both amplifiers' outputs near the supply (y's common mode at 1.05 V), the warm-up did not recover them, the planned holds drifted by 0.035 FS a cycle and the fit read c2 and r 15 to 17% off. The design as kept starts normally (warm_y -0.004 FS at slow in the sign-off run of commit 8520aef), but the start depends on the netlist.
  Fix: none in the bench yet; a record that starts this way fails the coefficient rows, it does not pass them.

Layout
------

DAC centroid on a 4 x 4 core
  Cause: seven units on a half-integer grid always sum to an odd number of halves, so their centroid cannot sit at the array's centre.
  Fix: a 3 x 5 core with a dummy at its centre inside the dummy ring.

Single-finger devices misplaced
  Cause: Magic's findlabel leaves the box where it was when a label is absent, and single-finger devices have no D0 or S1 labels.
  Fix: the label names are chosen by finger count.

Implant spacing with topc 0
  Cause: the kit's MOS generator with topc 0 leaves pSD too close to the gate ends (pSD.i, pSD.j).
  Fix: both rows of gate heads are kept, with a Metal1 bar over each.

Broken rppd snake in the bootstrapped switch
  Cause: the generator's snake draws its last head 0.13 um short of the body, with SalBlock over its contact (Rppd.a/b/e, Sal.e, pSD.n, and an open resistor in extraction).
  Fix: 16 separate 5 um legs joined in series on Metal2, which adds about 2 kohm (5%) of heads. Magic also writes rppd without EXTBlock, so the script adds it to the GDS with the klayout module.

Floating substrate under the DAC
  Cause: with no substrate tap, extraction put about 94 fF on a floating node.
  Fix: a substrate tap tied to vss. int1_step at typical moved from 13.87 to 12.82 ns.

OTA1 mirror wiring
  Cause: the first drawing put 84 fF on each mirror node and coupled it 16 fF to its cascode node, which acts across the mirror output like a Miller capacitance; the slow p1 margin fell by 4.1 degrees.
  Fix: supply shield tracks between the mirror, cascode and output nodes, narrower Metal2, and the mirror in one row of 12 um fingers (60 fF on each mirror node).

CMFB1 via pads and wire loads
  Cause: 0.3 x 0.3 um landing pads in the via stacks were under the Metal3 and Metal4 minimum area, and LVS refused the schematic's ideal wire-load capacitor.
  Fix: 0.4 x 0.4 um pads, and the drawn leaves carry no wire-load estimates.
