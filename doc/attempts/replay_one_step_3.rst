replay_one_step, attempt 3
==========================

Change
  OTA2's remainder at the decision, with the quantizer on y, read in the time domain by a short deck of the second integrator, so that the model's settling term for OTA2 would come from the loaded amplifier instead of its ac crossover.

Figures
  None adopted. In the short deck y's starting level moved from 0.5 to 342 mV with corner and step, and the settled y then drifted by up to 48 mV at fast, so no remainder could be read. Set by hand for diagnosis only, a remainder of 1% or 2% of y's p2 step would bring the largest error to 0.081, 0.090 and 0.058 or 0.060, 0.057 and 0.062 LSB at typical, slow and fast.

Run
  Decks by hand on the work tree of commit 3937469; the y_settle bench's own method costs 2.3 CPU minutes at slow, too much for a parameter deck that runs in every model bench.

Finding
  The remaining error is OTA2's unsettled part of y under the quantizer's load, which the model's one-pole settling from the ac crossover does not carry. A parameter deck that reads it cheaply was not found.
