int1_settling, attempt 4
========================

Change
  The 32 switches of lofas_cmfb1 widened from 0.5/1 um to 4/8 um (the PMOS in two 4 um fingers), and lofas_cmfb2's to 2/4 um. A test of OTA1 and its CMFB alone, closed by ideal capacitors with a 0.28 V output step and p2 held, had shown a 0.3% tail with a 20 to 25 ns time constant that vanished with an ideal common-mode control: the refresh capacitors followed the output step through gates of about 230 kohm, and the common-mode control that rode on them reached the differential output through the unequal output impedances at large swing. With 4/8 um switches the alone test settled to 0.1% at 20 ns with no tail.

Figures
  settle_ns at slow, schematic, int1_step with the 150 ns held p2: 42.9 ns, against 57.2 ns before. x1's error at 20, 30, 40, 60 and 80 ns was 1.61, 0.44, 0.30, 0.17 and 0.09 mV, against a band of 0.28 mV.

Run
  ``signoff sim signoff/lofas.toml int1_step --corner slow`` in a scratch copy of the work tree after commit c9ae0d2, with both CMFB cells changed. The alone test was a scratch deck of lofas_ota1, lofas_cmfb1 and lofas_bias run the same way.

Finding
  Kept in the design. A smaller tail remains (about 0.4 mV, time constant near 40 ns), which is the subject of attempt 5.
