int1_settling, attempt 6
========================

Change
  Cs's bottom plates get a matched pair of common-mode ties to vcm (10/20 um each, in two fingers) instead of one 4/8 um tie on csbp, and their short is 40/80 um in eight fingers instead of 20/40 um. OTA1 carries half as much current again (21 bias units in the tail, 144 um input pair, 126 um PMOS loads and cascodes; the NMOS mirror and cascodes keep their widths). vcm's local capacitor grows from 25 to 35 um square and vcmo's from 36.5 to 50 um square.

Finding
  Saving the bottom plates of Cs in the int1_step run at slow showed the tail of attempt 5: their differential voltage decayed from 0.65 mV at 30 ns to 0.07 mV at 140 ns (time constant about 45 ns), while their common mode crept 10 mV back up to vcm with the same time constant. The single tie on csbp pulled the common mode back through a gate in its dead zone near 0.53 V, and its current reached csbn only through the short, so the short's resistance turned that current into a differential voltage, which Cs passed to the summing nodes and x1. With matched ties no common-mode current crosses the short.

Figures
  settle_ns at slow, int1_step with the 150 ns held p2, each change on top of the one before unless marked:

  ========================================================== ========= ==========
  Bench or cell change                                       settle_ns netlist
  ========================================================== ========= ==========
  none (commit 3a501cb)                                      42.7      extracted
  bias lines held by 50 pF (diagnostic on 3a501cb)           125.3     extracted
  Cs short an ideal 100 ohm switch (diagnostic on 3a501cb)   23.5      extracted
  matched 10/20 um ties (on 3a501cb)                         26.8      extracted
  the same, with vcm held by an ideal source (diagnostic)    27.1      extracted
  matched ties, 40/80 um short                               25.1      extracted
  the same, OTA1 widths and currents all times 1.5           17.8      schematic
  the same, 20/40 um ties                                    17.8      schematic
  matched ties and 40/80 um short, only OTA1's tail and
  PMOS times 1.5                                             19.8      schematic
  the same, with the Cr short 2/4 um                         19.7      schematic
  the same, with the Cr short 5/10 um                        no op     schematic
  tail and PMOS times 1.5, input pair 144 um                 18.8      schematic
  the same, with the larger vcm and vcmo capacitors          18.2      schematic
  without those capacitors, OTA1 drawn again                 19.4      extracted
  with them, OTA1 drawn again, C2 at 13.6 um                 18.9      extracted
  ========================================================== ========= ==========

  With the whole of OTA1 times 1.5, ota1_loop at fast read 54.2 degrees in p1 (the mirror pole stays where it was while the crossover rises), so the NMOS mirror and cascodes keep their widths and run at the higher current, which moves their pole up with it: 59.5 degrees at fast on the schematic, and 58.1 at fast and 57.7 at slow with OTA1 drawn again (``signoff run signoff/lofas_ota1.toml``). With the Cr short at 5/10 um the run found no operating point, so the Cr gates stay as they were.

  The remaining error after 20 ns (0.27 mV at 20 ns, 0.05 mV at 43 ns on the schematic) follows the recovery of vcm, vcmo and ncas from their kicks at the p2 edge.

Run
  ``signoff sim signoff/lofas.toml int1_step --corner slow`` (``--schematic`` where marked) in scratch copies of the work tree at commit 3a501cb with each change, and ``signoff sim signoff/lofas.toml ota1_loop --corner fast --schematic`` for the margins. The last two lines ran in the work tree itself, before the commit that keeps this design.

Outcome
  Kept in the design. int1_settling is met at slow with 1.1 ns to spare; the aim of 15 ns is not reached. The crossed corners (doc/crossed_corners.rst) and the sign-off run give the other corners.
