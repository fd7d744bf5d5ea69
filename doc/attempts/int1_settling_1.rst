int1_settling, attempt 1
========================

Change
  Each bias line (ncas, pcas, pbias, nbias) decoupled by a 30 x 30 um cap_cmim to its rail, and in a second run also the cascode-bias branches at four times their current with a quarter of the rppd, so that a kick from OTA1's output step would recover within a few ns.

Figures
  settle_ns at slow (ss, 1.08 V, -40 C), schematic, on int1_step with the measured p2 held for 150 ns: 55.2 ns decoupled, 55.6 ns with the stronger branches, against 57.2 ns without either. x1's error from its settled value at 30, 40, 60 and 80 ns was 0.67, 0.45, 0.24 and 0.12 mV either way, as without the change.

Run
  ``signoff sim signoff/lofas.toml int1_step --corner slow`` in two scratch copies of the work tree after commit c9ae0d2, with lofas_bias changed as above.

Finding
  The bias lines are not the cause of the slow tail. The change was not kept.
