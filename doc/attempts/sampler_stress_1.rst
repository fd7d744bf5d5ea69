sampler_stress, attempt 1
=========================

Change
  None: the bootstrapped switch as first drawn in lofas_boot. The discharge stack's middle node is held at vdd by a PMOS while the switch is on, the bottom plate has a pull-down held for 0.2 ns through an rppd delay after p1d rises, and the pass device's gate has no capacitor of its own.

Figures
  pair_ratio at 1.2 Vpp and THD at 0.85 Vpp, both near 586 kHz.

  ========= ========== ========
  Corner    pair_ratio THD (dB)
  ========= ========== ========
  typical   1.0217     -99.8
  slow      1.0471     -91.1
  fast      1.0218     -93.2
  ========= ========== ========

Run
  ``signoff sim signoff/lofas.toml sampler --corner typical`` (then slow and fast), with ``--at vpp=1.2`` for pair_ratio, on the cell that landed in commit edbfb11's work tree before the pass-device gate was loaded. The run folders were not kept; the figures are those recorded in the design notes.

Finding
  The largest pair was the pass device's gate against the supply: p1d couples into that gate through its own driver while the bottom plate is at ground, and lifted it 46 mV above vdd at slow.
