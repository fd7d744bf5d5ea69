sampler_stress, attempt 3
=========================

Change
  As attempt 2, with the lower discharge device lengthened from 0.25 to 0.5 um to win back THD at fast. This is the cell in the design since commit edbfb11.

Figures
  pair_ratio at 1.2 Vpp and THD at 0.85 Vpp, both near 586 kHz.

  ========= ========== ========
  Corner    pair_ratio THD (dB)
  ========= ========== ========
  typical   1.0030     -82.4
  slow      1.0039     -86.3
  fast      1.0022     -102.3
  ========= ========== ========

Run
  ``make test`` (``signoff run signoff/lofas.toml``) in a fresh clone of commit 2f52422; the same figures came again, byte for byte in values.csv, from the run on commit 96014f1.

Finding
  The excursions of attempt 2 remain, and the bench clock inputs themselves leave the rails by 0.0002 vdd. Every node that rests on a rail in normal operation is pushed a few tenths of a millivolt to a few millivolts past it by the clock edges through a finite driver, so the figure cannot reach 1.0 in a transient run with this measurement. The cell is left here.
