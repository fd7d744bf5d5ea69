replay_one_step, attempt 1
==========================

Change
  The capacitor deck reads x1's and C2's bottom plate's capacitance at their operating bias (small powered copies of both integrators beside the unpowered core), the replay runs on the model's own equations (settling terms, the first integrator's phase-1 node, the fourteen units as the pointer logic selects them, the sampler's cubic term), and the model's second-integrator leak counts only C2's share of the charge that OTA2's finite gain leaves on its summing node. The input is placed by the sampler's delay as the sampler deck measures it.

Figures
  Largest one-step error of y, in LSB of y's thresholds, against 0.1.

  ========= ======= =========
  Corner    before  attempt 1
  ========= ======= =========
  typical   0.159   0.160
  slow      0.130   0.121
  fast      0.195   0.190
  ========= ======= =========

Run
  The transistor records of commit 2d714d8 (doc/replay.rst), rescored with the model's parameter decks through ``tclsh scripts/replay.tcl params`` and ``tclsh scripts/replay.tcl table`` on the work tree of commit 3937469.

Finding
  The bias-dependent capacitances moved c2 by -1.0, -0.4 and -1.6%, not the 2 to 4% that the fit on the record shows. leak2 at typical fell from 0.0115 to 0.0048. The error hardly moved.
