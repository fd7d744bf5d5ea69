Lofas delta-sigma modulator
===========================

Lofas is a second-order, single-loop, fully differential switched-capacitor delta-sigma modulator in IHP SG13G2, built from the 1.2 V devices, cap_cmim and rppd. It samples at 20 MS/s with an oversampling ratio of 16, so its band is 625 kHz, and quantizes with seven comparators (8 levels). The 7-unit capacitor DAC is driven through pseudo data-weighted averaging, which rotates the units like plain DWA but inverts the pointer's least significant bit once every 64 cycles, so that the rotation does not lock to small inputs. It serves the phase-current and vibration channels of a motor-drive chip on 1.08 to 1.32 V from -40 to 105 C.

The loop filter is two delaying integrators with a feed-forward from the first into the second and a small resonator that moves both noise-transfer zeros to 362 kHz. The first integrator uses correlated double sampling on a current-mirror OTA with switched-capacitor common-mode feedback, and its input switches are NMOS bootstrapped switches. With full scale taken as 1 and v the quantizer output:

    x1[n+1] = x1[n] + b1 u[n] - a1 v[n] - r y[n]
    y[n+1]  = y[n] + c2 x1[n] + k (x1[n+1] - x1[n])
    v[n+1]  = Q(y[n+1] / g)

with a1 = 0.5, b1 = 0.5065, r = 0.0129, c2 = 1, k = 2 and g = 0.5.

Pins
----

The analog core is the subcircuit ``lofas`` (cells/lofas.spice). The logic is ``lofas_dwa`` (rtl/lofas_dwa.sv), clocked by ck1.

.. csv-table::
   :header: "Pin", "Cell", "Direction", "Function"
   :widths: 12, 10, 10, 60

   "vdd, vss", "lofas", "supply", "1.08 to 1.32 V; every analog block and the phase buffers"
   "inp, inn", "lofas", "input", "differential input, common mode 0.54 V, full scale 1.2 Vpp differential"
   "vrefp, vrefn", "lofas", "input", "references, 0.84 and 0.24 V; the ladder, the DAC and vcmi, vcmo"
   "ck1, ck2", "lofas", "input", "non-overlapping phases, 23 ns high with 2 ns gaps"
   "ck1d, ck2d", "lofas", "input", "delayed phases, rising with ck1 and ck2 and falling 0.7 ns later"
   "th0 to th6", "lofas", "output", "thermometer code of the seven comparators, valid from the fall of p2 for a cycle"
   "sel0 to sel6", "lofas", "input", "DAC unit selects, from lofas_dwa"
   "ck1", "lofas_dwa", "input", "logic clock"
   "rst_n", "lofas_dwa", "input", "asynchronous reset, low active; sel equals th while it is held"
   "th[6:0]", "lofas_dwa", "input", "thermometer code from the comparators"
   "sel[6:0]", "lofas_dwa", "output", "unit selects, combinational from th and the pointer"
   "code[2:0]", "lofas_dwa", "output", "binary count of th, the modulator's output word"

Operating conditions
--------------------

.. csv-table::
   :header: "Quantity", "Value"
   :widths: 40, 40

   "Supply", "1.08 to 1.32 V"
   "Temperature", "-40 to 105 C"
   "References", "vrefp 0.84 V, vrefn 0.24 V"
   "Full scale", "1.2 Vpp differential (0 dBFS), input common mode 0.54 V"
   "Sample rate", "20 MS/s, band 625 kHz (OSR 16)"
   "Phases", "ck1, ck2 23 ns high, 2 ns gaps; each phase through 50 ohm with 200 ps edges in the benches"
   "Logic timing", "sel settles within 5 ns of th"

The corners of the results below are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, resistors and capacitors at their worst case) and fast (ff, 1.32 V, 105 C, best case).

Results
-------

The figures come from the sign-off run of commit 8520aef (``bash .ci/run`` on a fresh clone, the five configurations of signoff/ side by side). "Extracted" marks transistor figures whose deck holds the first integrator's drawn and extracted leaves, "schematic" those whose deck holds none, and "model" the real-number model with the parameters that its decks measured on the same netlists at the same corner and mismatch draw. A mean error is the 64-cycle mean output after 32 settling cycles against the DC input, in full scale (FS).

.. csv-table::
   :header: "Figure", "Limit", "Typical", "Slow", "Fast", "From"
   :widths: 34, 14, 12, 12, 12, 10

   "Mean error at +0.5 / -0.5 FS", "at most 0.03 FS", "0.0045 / 0", "0 / 0.0045", "0.0045 / 0.0045", "extracted"
   "Analog power, clock drivers included", "at most 2.5 mW at typical", "2.38 mW", "", "", "extracted"
   "SNDR at -3 dBFS, two mismatch draws", "at least 62 dB", "66.0, 66.1", "65.6, 65.5", "65.8, 65.7", "model"
   "SFDR at -3 dBFS", "at least 72 dB", "86.5, 87.7", "83.2, 81.8", "86.1, 86.3", "model"
   "Largest in-band spur at -40 dBFS, plain over pseudo DWA", "aim 10 dB (stretch)", "1.7, -0.5", "-2.4, -0.3", "-0.8, -0.4", "model"
   "Model against transistors, 64-cycle mean", "at most 0.5 LSB", "0, 0", "0, 0.016", "0.016, 0", "model, extracted"
   "Sampler THD, 0.85 Vpp near 600 kHz", "at most -76 dB", "-85.6", "-85.7", "-102.5", "extracted"
   "Sampler stress (pair_ratio), 1.2 Vpp", "at most 1.0", "1.0063", "1.0057", "1.0083", "extracted, unmet"
   "First OTA phase margin, differential / common mode", "at least 55 / 45 deg", "68.1 / 81.7", "64.3 / 83.7", "63.9 / 83.4", "extracted"
   "Second OTA phase margin, differential / common mode, quantizer on y", "at least 55 / 45 deg", "76.5 / 78.2", "76.9 / 81.2", "73.0 / 80.8", "extracted"
   "First integrator, 0.1% settling of the largest DAC step, either direction, quantizer on y", "at most 20 ns", "10.3", "18.9", "11.2", "extracted"
   "Second integrator at the latch instant, largest step", "at most 0.2 of a threshold step", "0.009", "0.161", "0.0014", "extracted"
   "Comparator decisions 15 mV from threshold, 30 mismatch samples", "14 of 14", "", "14 in every sample", "", "schematic"
   "Comparator offset sigma, latch included, 30 samples", "at most 2 mV", "", "1.29 to 1.91 mV", "", "schematic"
   "Bias start-up, 10 ns / 100 us supply ramp", "at most 2 us", "269 / 0 ns", "449 / 756 ns", "181 / 0 ns", "extracted"
   "Logic: cycles checked, mismatches, unknown bits after reset", "10000, 0, 0", "40000, 0, 0", "", "", "RTL"
   "Logic: latch to DAC select, worst setup / hold slack", "at most 5 ns; at least 0", "2.90 ns; 2.10 / 0.20 ns", "", "", "routed, slow and fast Liberty, 5% derate"

The realised loop coefficients on the transistors, with the quantizer's input stages on y, are within 3.6% of their design values at every corner and within 0.92% between the two ends of each signal's range (README, Results).

Curves
------

The curves are made by the real-number model at typical (rtl/model), from the parameters that its decks measure on the transistors with mismatch sample 1, by ``make sweep`` and ``make plots``; doc/datasheet/README names the run.

.. figure:: datasheet/spectrum_3dbfs.png

   Output spectrum at -3 dBFS with a 200 kHz tone, pseudo DWA (model).

.. figure:: datasheet/sndr_sweep.png

   SNDR against input level, -80 to 0 dBFS (model). The table with every point, failures included, is doc/sndr_sweep.rst.

.. figure:: datasheet/dwa_draw.png

   Plain against pseudo DWA at -40 dBFS, with the unit mismatch of the draw (model). No tone of plain DWA stands clear of its local noise floor, so the stretch aim of 10 dB between the two is not reached at this mismatch.

.. figure:: datasheet/dwa_scaled.png

   The same with the unit mismatch scaled until plain DWA's tones stand clear, the scale in the title (model). Printed beside dwa_tones and gating nothing.

.. figure:: layout/lofas_ota1.png

   The first integrator's amplifier as drawn. doc/layout has the CMFB, the bootstrapped switch and the DAC array.

Sampler stress
--------------

The sampler's stress figure, pair_ratio, is the largest voltage between the gate and the source, the gate and the drain, or the drain and the source of any device of the bootstrapped switch over a full-scale input, divided by the supply. The gate-bulk and drain-bulk maxima are printed beside it and are not counted, because under inversion the channel screens the gate oxide from the bulk. The figure reads a few parts in a thousand over 1.0 at every corner, from millivolt kicks past the rails on nodes that rest on a rail; three recorded attempts (doc/attempts) show it out of reach, and it stays listed as unmet.

Limitations
-----------

- The model passes the tone at every level of the sweep down to -80 dBFS, where it reads -77.7 dBFS with an SNDR of -11.3 dB (doc/sndr_sweep.rst), but the ideal loop equations without noise settle below about -65 dBFS into a fixed alternation of two codes that carries none of the input, and so did the model before its second integrator's leak and held charges were mended. The resonator leaves the loop filter without a pole at dc. Which change ended the alternation in the model was not examined, and no transistor run has been made at such levels, so inputs below -65 dBFS are not characterised.
- The noise in the model is an estimate: ngspice has no periodic noise analysis, and the sampled variance of each phase is integrated from .noise.
- At slow the second integrator's output is 0.16 of a threshold step short of its settled value when the latches decide, for the largest in-range step (0.009 at typical). The model carries this through its settling term for the second amplifier.
- At the draw's unit mismatch no tone of plain DWA stands clear of the noise at -40 dBFS, so pseudo DWA shows no gain over it there (the stretch aim of 10 dB is missed); the gain shows only at a unit mismatch scaled up until plain DWA's tones stand clear (figures above).
