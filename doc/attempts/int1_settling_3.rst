int1_settling, attempt 3
========================

Change
  The NMOS cascode bias raised by lengthening its rppd drop from 45 to 60 um, so that the ratio-2 mirror outputs (0.135 V across them at slow) sit further from triode, and in a second run also the PMOS cascode bias lowered (50 to 65 um).

Figures
  settle_ns at slow, schematic, int1_step with the 150 ns held p2: 56.1 ns and 57.3 ns. The mirror outputs rose to 0.166 V, and x1's error at 30, 40, 60 and 80 ns was 0.68, 0.47, 0.25 and 0.12 mV, as before.

Run
  ``signoff sim signoff/lofas.toml int1_step --corner slow`` in two scratch copies of the work tree after commit c9ae0d2, with lofas_bias changed as above.

Finding
  Headroom of the output stage is not the cause. The change was not kept, because it would move the fast corner's NMOS cascode toward triode.
