int1_settling, attempt 2
========================

Change
  The resonator's three gates (Cr sampling y in p1d and the short of its bottom plates in p2) widened from 0.5/1 um to 4/8 um, because a 0.5/1 um gate is near 230 kohm at 0.55 V at slow and the short in p2 carries Cr's charge into the summing node.

Figures
  settle_ns at slow, schematic, int1_step with the 150 ns held p2: 52.0 ns. x1's error from its settled value at 30, 40, 60 and 80 ns was 0.56, 0.39, 0.19 and 0.08 mV. The second integrator's output y sat at 1.03 V differential in this run and at -0.66 V in the run without the change, both far outside y's normal range, so the two steps are not the same (255 against 282 mV).

Run
  ``signoff sim signoff/lofas.toml int1_step --corner slow`` in a scratch copy of the work tree after commit c9ae0d2, with the three gates of lofas_int1 changed.

Finding
  The tail's time constant did not change. Repeated later on top of attempt 4 (44.9 against 42.9 ns), the wider gates gave nothing, so they were not kept.
