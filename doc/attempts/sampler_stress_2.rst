sampler_stress, attempt 2
=========================

Change
  75 fF (7 x 7 um cap_cmim) on the pass device's gate, start and release devices narrowed to 0.5 um, a stronger and longer bottom-plate hold, and a 0.5/0.25 um lower discharge device with 75 fF on the discharge stack's middle node.

Figures
  pair_ratio at 1.2 Vpp and THD at 0.85 Vpp, both near 586 kHz.

  ========= ========== ========
  Corner    pair_ratio THD (dB)
  ========= ========== ========
  typical   1.0030     -100.0
  slow      1.0039     -100.0
  fast      1.0022     -81.3
  ========= ========== ========

Run
  ``signoff sim signoff/lofas.toml sampler`` at the three corners, with ``--at vpp=1.2`` for pair_ratio, on the cell as changed here, before commit edbfb11. The run folders were not kept; the figures are those recorded in the design notes.

Finding
  The pass device's gate now rises 4 mV above vdd at turn-on, the middle node of the discharge stack 3 mV above vdd at turn-off, and the bottom plate dips 4 mV below ground. THD at fast fell to -81.3 dB with the short lower discharge device.
