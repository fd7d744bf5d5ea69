int1_settling, attempt 5
========================

Change
  On top of attempt 4, OTA1's widths, finger counts and currents scaled by 1.5 (lengths kept), to shorten the main settling.

Figures
  settle_ns at slow, schematic, int1_step with the 150 ns held p2: 50.4 ns (step 243 mV, because x1 started from another level). x1's error at 10, 15, 20, 30, 40 and 60 ns was 1.90, 0.71, 0.56, 0.46, 0.34 and 0.17 mV: the main settling ends before 15 ns, and the tail sets the figure.

  To find the tail, the same bench was run with single parts made ideal (scratch changes only, never design candidates):

  ==================================================== =========
  Bench change on top of attempt 4                     settle_ns
  ==================================================== =========
  vcmo held by an ideal source                         36.4
  vcmi and vcm held by ideal sources                   45.2
  OTA1's CMFB replaced by an ideal common-mode control 41.9
  the same, and the second integrator replaced by
  700 fF per side with y held at zero                  31.3
  the same, with OTA1 scaled by 1.5                    29.4
  Cp's short and ties and the DAC shorts widened       45.6
  ==================================================== =========

  In every case a tail of 0.2 to 0.4 mV with a 35 to 40 ns time constant remained. The last line was run later on the design of commit 4933cd2 (with C2 at 287 fF and the track-and-latch comparator), with layouts set aside.

Run
  ``signoff sim signoff/lofas.toml int1_step --corner slow`` in scratch copies of the work tree after commit c9ae0d2.

Finding
  The remaining tail comes from inside the first integrator's network with OTA1 (it stays without the second integrator, the CMFB and the references), and its source was not found. Scaling OTA1 was not kept: it costs about 0.35 mW and the OTA1 layout, and cannot meet the row while the tail remains.
