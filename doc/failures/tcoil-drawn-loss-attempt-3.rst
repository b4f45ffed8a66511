Drawn coil's loss, attempt 3 of 3
=================================

Retune: the anchored sweep with both coils held to -16 dB of S11 chose 0.895 nH and
k 0.695 at the drawn bridge.

Result: ``make coil-search`` around that point chose met3, met4 and met5, 4 turns of
9 um at 1.6 um, 172.1 um outside, over the poly shield, with a 34.6 um tap lead
(192 fF on CT). The pad with it loses 0.869 dB at ss_hot with a worst S11 of
-15.59 dB (``signoff sim signoff/daupad.toml rf_drawn --corner ss_hot``, extracted
core), and the model's worst loss with it from -40 to 125 C is the same 0.869 dB at
125 C. The lumped coil at Q 8 with this spiral's capacitances loses 0.736 dB at ss_hot
with -15.53 dB of S11 (``rf --corner ss_hot``). This design is kept.

Analysis: with each part of the chosen spiral's netlist changed alone, the pad's worst
loss moves from 0.869 dB as follows (``design/tune_tcoil.py --drawn-parts``, model on
the extracted core at every corner).

.. list-table::
   :header-rows: 1

   * - Part
     - Worst S11
     - Worst loss
   * - as drawn
     - -15.59 dB
     - 0.869 dB
   * - winding resistance cut by 20%
     - -15.53 dB
     - 0.769 dB
   * - tap lead resistance removed
     - -15.55 dB
     - 0.856 dB
   * - tap lead capacitance removed
     - -18.15 dB
     - 0.780 dB
   * - shield resistance removed
     - -15.48 dB
     - 0.825 dB
   * - shield capacitance removed
     - -17.36 dB
     - 0.683 dB
   * - winding capacitance removed
     - -14.61 dB
     - 0.858 dB

The bridge moved from -60 to +60 fF changes the drawn coil's worst loss, estimated at
the table's Q, by under 0.03 dB (``design/tune_tcoil.py --bridge-table``). On the previous spiral, the sweep's
estimate of the drawn loss stayed within 0.933 to 0.958 dB for every aim from -12 to
-18 dB (``design/tune_tcoil.py --aim A``). Meeting 0.8 dB at ss_hot needs about 20%
more Q together with less ground or tap-lead capacitance, and no spiral of the
generator's families reaches that with its tap lead held to 0.3 ohm. The rows
``insertion_loss_drawn`` and ``model_loss_worst_drawn_db`` stay printed as unmet, out
of reach, with 0.869 dB.
