Tap capacitance over budget
===========================

The diodes that carry the 1.5 A pulses load the tap with 616 fF at tt with CT at
0.9 V, against a budget of 500 fF. The figure comes from an AC run of the schematic
netlist at 2.45 GHz (``design/size_esd.py --verify``, run ``build/work_esd/tap_tt``).

.. list-table::
   :header-rows: 1

   * - Diode
     - Size
     - Capacitance at tt
     - Budget
   * - pfet
     - 515 x 2 um, l=0.25
     - 495.6 fF
     - 300 fF
   * - nfet
     - 167 x 1 um, l=0.15
     - 120.0 fF
     - 200 fF

Cause
-----

The pfet diode needs about 1000 um of junction to hold 1.5 V at ss_cold and
ff_cold, and each micron of finger brings about 0.46 fF. Narrower fingers give
more instances for the same width, and each instance brings its own 31.25 ohm body
path in parallel. With 2 um fingers the diode needs 1030 um in 515 instances, where
5 um fingers need 1295 um in 259 instances, and the capacitance falls from 606 fF
to 496 fF. No finger width from 0.5 um to 5 um reaches 300 fF.

Fix
---

The pulse limits are met and the capacitance is stated instead. You should build
the coil around 616 fF at tt. Over the corners the tap ranges from 556 fF
(ff_cold) to 675 fF (ss_hot).
