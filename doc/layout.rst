Core layout
===========

``daupad_core`` is drawn by ``layout/core.py``, one gdstk script, and ``make gds``
writes ``build/gds/daupad_core.gds`` and the path include
``build/gds/daupad_core_paths.sp``. The core is 196.7 x 120.0 um. The coil, the
bond pad and the leads are placed with it by ``layout/pad.py`` (Whole pad below). ``make picture`` redraws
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
(``make coil``). In the whole pad the tap lead runs on into the core over a met5
sheet that feeds the CT strap along its length, so ``layout/pad.py`` counts the pad's
lead and the sheet in place of the strap's 53.3 mohm (see Whole pad below), and the
paths come to 618.8 mohm positive and 621.9 mohm negative. The strike figures below
are from the extracted core with the lumped coil, in the run ``signoff run
signoff/daupad.toml`` made by ``bash .ci/run`` in a fresh clone. ss_cold is the
worst corner of both, and the path's drop (about 0.94 V) moves every corner alike.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Drop added
     - Coil's tap
     - Specification's limit
   * - ``esd_pos``
     - tt
     - 0.941 V
     - 4.22 V
     - at most 4.5 V
   * - ``esd_pos``
     - ss_cold
     - 0.941 V
     - 4.43 V
     - at most 4.5 V
   * - ``esd_neg``
     - tt
     - 0.936 V
     - -2.84 V
     - at least -3.0 V
   * - ``esd_neg``
     - ss_cold
     - 0.945 V
     - -2.92 V
     - at least -3.0 V


Whole pad
---------

``layout/pad.py`` places the bond pad, the chosen coil and the core in one top cell,
``daupad``, and draws the leads between them. ``make pad`` writes
``build/gds/daupad.gds``, the path include ``build/gds/daupad_paths.sp``, the drawn
loads ``build/gds/daupad_loads.json`` and the picture ``doc/pad.png``. The cell is
494.2 x 221.9 um (0.110 mm\ :sup:`2`).

.. image:: pad.png

The coil sits at the origin with its PAD and RFO ports below it and its tap lead out
to the right. The core lies to the right, mirrored top to bottom, so that its bridge
pins face the coil below the room in its bridge column where the tap lead enters.
The bond pad lies left of the coil, and its edge is the die edge. The bond pad copies
the kit's bare bond pad (``sky130_ef_io__bare_pad``): a 60 x 70 um opening in met5
that is 2.7 um wider all round. It carries no met4 under it, to keep its
capacitance low.

No core metal and no part of the bond pad comes within 30 um of the coil's outer
turn, because the coil's solve has no neighbours. ``layout/pad.py`` fails if either
does. Only the leads cross that keep-out, so you must keep your own metal out of it
when you place the cell.

.. list-table::
   :header-rows: 1

   * - Lead
     - Route
     - Drawn
   * - PAD
     - bond pad, a band under the coil that takes the coil's PAD port, and a
       narrow band and riser on to the core's PAD pin
     - 12 um of met5 to the coil's port, then 3 um of met5
   * - RFO
     - the coil's RFO port down under PAD's band, its own band to a riser, and the
       riser up to the core's RFO pin. The band's foot under the riser is the RFO
       pin at the cell's bottom edge.
     - 12 um of met5 to the RFO pin, 17.8 um of met3 where it passes under PAD,
       3 um of met5 in the riser
   * - CT
     - the coil's CT pin to the core's bridge column, then a met5 sheet over the
       diode block's CT plates and strap, stitched into the plates by via4
     - met3, met4 and met5, 39.7 um high in the gap, 17.7 um where it meets the CT
       metal
   * - VSS
     - the coil's shield ring to the core's VSS plate
     - 6 um of met1 to met4

Every stretch that carries the strike holds it at 0.1 A/um\ :sup:`2` or less (12 um
of met5, 17.8 um of met3). The stretches that reach only the bridge MIM, PAD's from
the coil's port on and RFO's riser, carry the MIM's current, well under a milliampere
in a strike, so they keep the bridge straps' 3 um. That takes about 19 fF off PAD and
RFO. PAD and RFO cross once, where RFO passes under PAD's band on met3, and they run
4 um apart elsewhere.
The top cell's pins are labelled on metal: PAD on the bond pad, RFO at the cell's
bottom edge, and VDD and VSS on the core's met4.

The tap lead lands on a met5 sheet over the whole diode block rather than at the
strap's centre. The bridge column is the only way into the core that does not
cross a rail, and from there a lead to the strap's centre would run 36 um along a
4.2 um strap. The sheet crosses the rail lanes nearest the lead whole, where most of the strike
still flows, and the far lanes only in a band beside the strap, where the lanes stop
2 um short, because over each pair of lanes it puts about 8 fF more on CT. It feeds
the strap and both CT plates along their length, so
the path report drops the core's "CT strap from its centre" (53.3 mohm) and counts
the sheet in its place, widening at 45 degrees from the lead and weighted by the
square of the share of the current that each stretch carries. The lead through the
bridge column narrows at 45 degrees from the stack's height to the neck.

.. list-table::
   :header-rows: 1

   * - Part of the tap lead
     - mohm
   * - coil's tap lead, landing to its CT pin
     - 300.0
   * - beside the coil
     - 2.3
   * - across the gap to the core
     - 10.9
   * - through the bridge column
     - 12.7
   * - CT sheet over the diode block
     - 31.8

With the core's remaining parts, the positive path is 618.8 mohm and the negative
path 621.9 mohm (``make pad``, the kit's high-resistance values, metal at 125 C).
``esd_pos`` and ``esd_neg`` read them from ``build/gds/daupad_paths.sp``.

The bond pad's and leads' capacitances are worked out from the drawn shapes with the
kit's nominal Magic figures. Area and fringe go to the substrate. Over the coil's
shield ring, over the core's rails and where two leads cross, the overlap figure of
the pair is used instead, and facing edges of two nets within 10 um add the side-wall
figure. ``ip/daupad.sp`` holds them in ``daupad_bond``.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Between
     - fF
   * - ``cbond``
     - PAD, VSS
     - 42.11
   * - ``clead_pad``
     - PAD, VSS
     - 42.31
   * - ``clead_rfo``
     - RFO, VSS
     - 36.39
   * - ``cpad_rfo``
     - PAD, RFO
     - 1.05
   * - ``clead_ct``
     - CT, VSS
     - 44.05
   * - ``clead_ct_vdd``
     - CT, VDD
     - 11.01
   * - ``cside_pad_rfo``
     - PAD, RFO
     - 3.66
   * - ``cside_ct_pad``
     - CT, PAD
     - 2.39
   * - ``cside_ct_vss``
     - CT, VSS
     - 2.72

``make pad-drc`` runs the kit's KLayout deck on one thread and Magic's full rules on
``daupad``, and both report no violation. signoff can't compare the top cell, because
PAD, CT and RFO are one net through the coil. In a trial configuration
(``signoff/trial/daupad_pad.toml``, outside ``make signoff``) its DRC passed, LVS
stopped on the coil's ideal elements and extraction on PAD shorted to RFO.
``make pad-connect`` stands in for LVS. It reads the GDS with the coil cell left out,
joins the metal through the cuts, and requires each lead to reach its own pin of the
core and no other.

.. list-table::
   :header-rows: 1

   * - Lead
     - Taken at
     - Reaches
   * - PAD
     - the bond pad's label
     - the core's PAD pin alone
   * - RFO
     - the RFO label at the cell's foot
     - the core's RFO pin alone
   * - CT
     - the tap lead under the coil's CT pin
     - the core's CT pin alone
   * - VSS
     - the lead on the coil's shield ring
     - the core's VSS pin alone
