replay_one_step, attempt 2
==========================

Change
  As attempt 1, with the charge that the p2 switches leave on x1's hold capacitor and on CF1's floating plate when p2 falls. The capacitor deck reads both on driven copies (OTA1 driving, with its own clock buffer), and the model takes them as x1_hold_gain and cf1_hold_gain (1.0151, 0.9706 and 1.0746, and 1.0234, 1.0122 and 1.0233 at typical, slow and fast).

Figures
  Largest one-step error of y, in LSB of y's thresholds, against 0.1; rms beside it.

  ========= ======= =====
  Corner    largest rms
  ========= ======= =====
  typical   0.110   0.044
  slow      0.128   0.046
  fast      0.086   0.033
  ========= ======= =====

Run
  As attempt 1. With the parameters measured on the record's own netlists, slow read 0.122; the table in doc/replay.rst was made with the redrawn lofas_dac of this build.

Finding
  x1's largest error roughly halved. What is left is mostly in k: the transistors' y takes 1 to 3% less of x1's step than the model.
