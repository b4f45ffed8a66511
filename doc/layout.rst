Core layout
===========

``daupad_core`` is drawn by ``layout/core.py``, one gdstk script, and ``make gds``
writes ``build/gds/daupad_core.gds`` and the path include
``build/gds/daupad_core_paths.sp``. The core is 196.7 x 120.0 um. The coil, the
bond pad and the LNA fixture are not drawn. ``make picture`` redraws
``doc/layout.png`` from the GDS with ``layout/picture.py``.

.. image:: layout.png

Floorplan
---------

From the pad side (left) the core holds the bridge MIM, the diode block and the
clamp block. The diode block (``esd_dual`` cell, 71.7 x 59.9 um) has the pfet array
in one n-well above the CT strap and the nfet array below it. The clamp block
(``rc_clamp`` cell, 110 x 120 um) has the 600 clamp fingers next to the diode
block, the three inverters above them, and the timer MIM and its twelve
res_high_po legs behind. A VDD plate above the diode block and a VSS plate below
it (met3 and met4) join the diode block's buses to the clamp's, so the VDD rail
from the pfet diode to the clamp drains is short and 43 um wide.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Place
   * - PAD
     - met3
     - left edge, the bridge's bottom plate
   * - RFO
     - met4
     - left edge, the bridge's top plate
   * - CT
     - met5
     - centre of the CT strap (x 49.9 um, y 45.4 um), where the coil's tap lands
   * - VDD
     - met4
     - VDD plate, top
   * - VSS
     - met4
     - VSS plate, bottom, at the clamp's edge
   * - xclamp/gate
     - met2
     - clamp gate trunk, labelled for probes

Every diode and clamp finger is its own gate. Every drain strip of a diode is
0.29 um x w and fully contacted, so Magic extracts the same ad and pd as the
schematic. Sources of the diodes are tied to their taps on li. Tap stripes lie
between every pair of finger rows (8944 n+ licons in the pfet array, 9152 p+
licons in the nfet array, 1824 p+ licons in the clamp), which also keeps Magic's
latch-up rules clean. Each pair of facing diode drains rises through one stack to
met4 CT plates. The clamp's ten 60-finger groups are alike, in two columns of
five, and every group reaches the VDD and VSS buses through the same met3 and met4
stripes.

The straps that carry a whole strike are sized by current density, with the
kit's metal thicknesses (met3 and met4 0.845 um, met5 1.26 um). The kit states
only DC and RMS limits, so this core holds every such strap at about
0.1 A/um\ :sup:`2` of cross-section or less during the 1.5 A, 100 ns pulse. That
is a design rule of this core, not a figure from the kit.

.. list-table::
   :header-rows: 1

   * - Strap
     - Drawn
     - Current
     - Density
   * - CT strap, each half from the centre
     - 4.18 um of met4 and met5
     - 0.75 A
     - 0.085 A/um\ :sup:`2`
   * - diode block rail columns (VDD or VSS)
     - two columns of 4 um, met3 and met4
     - 1.5 A
     - 0.11 A/um\ :sup:`2`
   * - VDD plate from the diode block to the clamp
     - 42.9 um of met3 and met4
     - 1.5 A
     - 0.021 A/um\ :sup:`2`
   * - clamp stripes, one net
     - eight stripes of 2.975 um, met3 and met4
     - 1.5 A
     - 0.037 A/um\ :sup:`2`

Checks
------

``signoff run signoff/daupad_core.toml`` runs KLayout's deck and Magic's full rules
(clean), netgen LVS against ``ip/daupad_core.sp``, ``ip/esd_dual.sp`` and
``ip/rc_clamp.sp`` (712 devices and 5 ports match once parallel fingers are merged),
capacitance-only extraction (1981 fF of wiring in all), and the tap
row on the extracted core. The tap is 840 fF at tt against the row's 700 fF, an
open item (see the note on the tap wiring in ``doc/failures``).

Strike paths
------------

The extraction carries no resistance, so ``layout/core.py`` counts each strike's
path from the drawn geometry. It counts tap licons, mcon, every via and all
metal, with every parallel branch combined, and leaves out the licons on MOS
sources and drains, which the device model carries. It takes the kit's
high-resistance values (mcon 23 ohm, via 15 ohm, via2 and via3 8 ohm, via4
0.891 ohm, met1 and met2 0.145 ohm and met3 and met4 0.056 ohm a square) with the
metal raised by 38% for 125 C. The tap licons have one value in the kit (185 ohm
n+, 585 ohm p+). A strap that collects current along its length counts a third of
its resistance. The diode sources are on li, so only the tap branch of each diode
is counted.

``esd_pos`` and ``esd_neg`` read the whole pad's paths from
``build/gds/daupad_paths.sp``, which ``make pad`` writes on the same footing. There
``rpath_pos`` and ``rpath_neg`` are the core's paths without the core's CT strap,
which the pad's CT sheet feeds, and ``rpath_lead`` is the coil's tap lead, the pad's
tap lead and the sheet. The benches add both drops at the peak pad current to the extremes of
the core's CT, so the figures ``ct_peak_v`` and ``ct_min_v`` are the coil's tap, which
the LNA follows. The core's own parts below are from ``make gds``.

.. list-table::
   :header-rows: 1

   * - Strike
     - Part
     - mohm
   * - positive
     - CT strap from its centre
     - 53.3
   * -
     - CT strap to the pfet drains
     - 74.2
   * -
     - pfet n-well taps to the VDD bus
     - 42.1
   * -
     - VDD plate to the clamp
     - 21.9
   * -
     - VDD bus to the clamp drains
     - 64.1
   * -
     - clamp sources to the VSS pin
     - 58.9
   * -
     - total
     - 314.5
   * - negative
     - VSS pin to the diode block's VSS bus
     - 31.2
   * -
     - VSS bus to the nfet p+ taps
     - 91.0
   * -
     - nfet drains to the CT strap
     - 142.0
   * -
     - CT strap from its centre
     - 53.3
   * -
     - total
     - 317.5

Both totals lie slightly above the 0.3 ohm design target. The tap lead of the
chosen spiral (34.6 um of met3) adds 300.0 mohm from its landing to the coil's CT pin
(``make coil``), so the paths come to 614.5 mohm positive and 617.5 mohm negative. The
strike figures below are from the extracted core with the lumped coil, in the run
``signoff run signoff/daupad.toml`` made by ``bash .ci/run`` in a fresh clone. ss_cold
is the worst corner of both, and the lead's drop (about 0.46 V) moves every corner
alike.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Drop added
     - Coil's tap
     - Specification's limit
   * - ``esd_pos``
     - tt
     - 0.934 V
     - 4.23 V
     - at most 4.5 V
   * - ``esd_pos``
     - ss_cold
     - 0.935 V
     - 4.42 V
     - at most 4.5 V
   * - ``esd_neg``
     - tt
     - 0.930 V
     - -2.84 V
     - at least -3.0 V
   * - ``esd_neg``
     - ss_cold
     - 0.939 V
     - -2.91 V
     - at least -3.0 V

The lead from the coil's CT pin on to the core's CT strap belongs to the whole pad's
drawing and is not counted yet. About 0.05 ohm of it would take the rest of the
margin at ss_cold.
