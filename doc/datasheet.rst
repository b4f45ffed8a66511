daupad datasheet
================

daupad is an ESD-protected RF input pad for a 2.45 GHz receiver on SKY130. The bond
pad feeds a centre-tapped T-coil, whose tap carries a gate-grounded nfet_01v8 diode
to VSS and a gate-to-VDD pfet_01v8 diode to VDD, both conducting through their drain
junctions. A cap_mim_m3_1 bridges the coil, and an RC-triggered rail clamp returns a
positive strike from VDD to VSS. The coil turns the diodes' capacitance into part of
a 50 ohm match from 2.3 to 2.5 GHz, so the LNA behind the pad sees at most 0.8 dB of
loss at every corner from -40 to 125 C with the lumped coil's Q of 8 (see Coil for
what the drawn spiral gives).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - PAD
     - in
     - bond pad, from a 50 ohm source biased at VCM = VDD/2
   * - RFO
     - out
     - to the LNA input and its 50 ohm termination, at VCM
   * - VDD
     - supply
     - 1.62 to 1.98 V, and the positive strike's return through the clamp
   * - VSS
     - ground
     - ground and substrate

The pad passes DC, so PAD and RFO sit at the LNA's input bias. You must place the
coil and the core together: the core (``daupad_core``, 196.7 x 120.0 um) is drawn by
``layout/core.py``, and the coil (``tcoil``, 161.3 um outside) by the coil generator.
The coil's tap lead lands on met5 at the centre of the core's CT strap.

.. image:: layout.png

.. image:: coil.png

Conditions
----------

Every bench drives PAD from a 50 ohm source at VCM with real edges and loads RFO with
the far port: 50 ohm of res_high_po to VCM beside a representative LNA input device
(an 80/0.25 um nfet_01v8 at 1 mA, AC-coupled through a 1.07 pF MIM). The five corners
are the specification's:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - -40 C
     - high
   * - ss_hot
     - slow
     - 1.62 V
     - 125 C
     - high
   * - ff_cold
     - fast
     - 1.98 V
     - -40 C
     - low
   * - ff_hot
     - fast
     - 1.98 V
     - 125 C
     - low

Results
-------

Every figure in this table is from one run, ``signoff run signoff/daupad.toml``
(``SIGNOFF PASS``), made by ``bash .ci/run`` in a fresh clone, on the extracted core
with the lumped coil attached (Q 8), unless the source column says otherwise. Min and
max are over the five corners, and typ is tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - worst S11, 2.3 to 2.5 GHz
     - rf
     - -30.5 dB
     - -30.5 dB
     - -18.3 dB (ss_hot)
     - -12 dB
     - extracted
   * - insertion loss at 2.45 GHz
     - rf
     - 0.298 dB
     - 0.366 dB
     - 0.541 dB (ss_hot)
     - 0.8 dB
     - extracted
   * - loss of a 0 dBm tone, transient, VDD up
     - tone
     - 0.298 dB
     - 0.365 dB
     - 0.541 dB (ss_hot)
     - 0.8 dB
     - extracted
   * - noise figure, .noise estimate
     - rf
     - 0.19 dB
     - 0.34 dB
     - 0.63 dB (ss_hot)
     - reported
     - extracted
   * - tap peak at +1.5 A, path drop added
     - esd_pos
     - 3.59 V
     - 3.68 V
     - 3.95 V (ss_cold)
     - 4.5 V
     - extracted
   * - pad peak at +1.5 A
     - esd_pos
     - 5.36 V
     - 6.20 V
     - 7.22 V (ss_hot)
     - reported
     - extracted
   * - tap minimum at -1.5 A, path drop added
     - esd_neg
     - -2.46 V (ss_cold)
     - -2.40 V
     - -2.32 V
     - -3.0 V
     - extracted
   * - pfet diode drop at +1.5 A, rails at 0 V
     - esd_dc
     - 1.31 V
     - 1.43 V
     - 1.50 V (ss_cold)
     - 1.5 V
     - extracted
   * - nfet diode drop at -1.5 A, rails at 0 V
     - esd_dc
     - 1.85 V
     - 1.93 V
     - 1.99 V (ss_cold)
     - 2.0 V
     - extracted
   * - supply current during a 10 us ramp to 1.98 V, peak
     - ramp
     - 0.0021 mA
     - 0.0028 mA
     - 0.0032 mA (ss_cold)
     - 1 mA
     - extracted
   * - the same, 20 mismatch samples at tt
     - ramp
     - 0.0024 mA
     -
     - 0.0031 mA
     - 1 mA
     - extracted
   * - pad leakage, pad at half supply
     - leak
     -
     -
     - 0.0034 uA (ff_hot)
     - 1 uA, at ff_hot
     - extracted
   * - supply current, idle
     - idd
     - 0.0015 uA
     - 0.0052 uA
     - 1.46 uA (ff_hot)
     - 2 uA, at tt
     - extracted
   * - model minus netlist, \|S11\| at 2.45 GHz
     - model
     -
     - 5.9e-10
     -
     - 0.05, at tt
     - model and extracted
   * - model minus netlist, loss at 2.45 GHz
     - model
     -
     - 1.1e-10 dB
     -
     - 0.3 dB, at tt
     - model and extracted
   * - model's worst loss, -40 to 125 C
     - model
     - 0.494 dB
     - 0.494 dB
     - 0.541 dB (ss)
     - 0.8 dB
     - model
   * - loss with the drawn coil's netlist (``ip/tcoil_drawn.sp``)
     - model
     - 0.483 dB
     - 0.616 dB
     - 0.875 dB (ss_hot)
     - reported
     - model and drawn coil's solve
   * - worst S11 with the drawn coil's netlist
     - model
     - -25.7 dB
     - -18.9 dB
     - -14.27 dB (ss_hot)
     - reported
     - model and drawn coil's solve
   * - tap capacitance, CT at half supply
     - tap
     -
     - 840 fF
     -
     - 700 fF, at tt (out of reach)
     - extracted
   * - LNA gate-to-source, +1.5 A strike
     - esd_pos
     - -2.77 V (ss_hot)
     - 2.51 V and -2.64 V
     - 2.67 V (ss_cold)
     - reported
     - extracted
   * - LNA gate-to-source, -1.5 A strike
     - esd_neg
     - -1.72 V (ss_cold)
     - -1.61 V and 1.66 V
     - 1.76 V (ss_cold)
     - reported
     - extracted

The tap capacitance is from ``signoff run signoff/daupad_core.toml`` in the same CI
run. The model takes the core's and the far port's admittances from its own runs of
the extracted core at the corner's process and supply, and adds the lumped coil and
the bond pad to them. It agrees with the whole pad's netlist to about 1e-9, because
it combines the same linear blocks. Its temperature fit, made from -40, 27 and 125 C,
predicts 85 C within 1.8e-4 in S11 and 1.7e-4 dB in loss. ``make touchstone`` writes
the pad alone as a two-port (``.s2p``) at each corner from the model, and one from the
extracted netlist at tt, into ``build/touchstone/``.

Curves
------

``make datasheet`` draws these curves with ``doc/curves.py`` from ``signoff sim`` runs
on the extracted core, one bench and one corner a run. Each picture names its runs.

.. image:: curve_s11.png

.. image:: curve_loss.png

The loss curve is the model's sweep from -40 to 125 C in 5 C steps at each process
and supply, with the rf bench's five extracted corners marked. The loss rises with
temperature through the coil's aluminium and the diodes' junctions, and ss_hot is the
worst corner.

.. image:: curve_tap.png

The tap capacitance is swept over temperature with ``--at temp`` at tt, ss_hot and
ff_hot. It rises by about 19 fF from -40 to 125 C at tt.

.. image:: curve_esd_pos.png

.. image:: curve_esd_neg.png

The strike waveforms are at tt. The dotted line is the tap's figure with the core's
path drop added.

.. image:: curve_ramp.png

Protection
----------

The +1.5 A and -1.5 A pulses are 100 ns long with 2 ns edges, into the unpowered pad
with VSS grounded and VDD reached only through the clamp. The benches raise the drive
until the flat top carries 1.5 A. A positive strike flows through the pfet diode to
VDD and through the clamp to VSS, and a negative one through the nfet diode from VSS.
The drawn core's metal, vias and tap contacts add 0.31 ohm to the positive path and
0.32 ohm to the negative one (counted by ``layout/core.py`` at the kit's high
resistances with the metal at 125 C). The strike benches add that resistance times
the peak pad current to the tap's extremes, because the extraction keeps
capacitance only.

You can read the 1.5 A pulse as equivalent to a human-body-model discharge of about
2.25 kV. The HBM network is 100 pF behind 1.5 kohm, so its peak current is the charge
voltage over 1.5 kohm. A rectangular pulse of that current for 100 ns reaches the
same peak drop across the diodes and clamp, and heats the junctions and metal more
(its I\ :sup:`2`\ t is 100 ns at the peak current, against 75 ns for the HBM decay
with its 150 ns time constant). This is an equivalence for reading the figures, not a
rating: no silicon was stressed.

The high-current behaviour is BSIM4's estimate. BSIM4's junction current turns linear
above IJTHSFWD (0.1 A an instance), and it has no snapback, no second breakdown and no
heating, so the tap's peak and minimum are estimates of the diode and clamp drops and
not a failure threshold.

The LNA device's gate swings both ways at each strike. Its worst negative swing,
-2.77 V at ss_hot, comes at the trailing edge of the positive strike, where the
coupling MIM pulls the gate below VSS as RFO falls.

Coil
----

.. list-table::
   :header-rows: 1

   * - Figure
     - Lumped coil (``ip/tcoil.sp``)
     - Drawn spiral (``make coil``, filament solve)
   * - inductance of each half
     - 0.815 nH
     - 0.806 and 0.806 nH at DC, 0.792 nH at 2.45 GHz (0.815 nH by Greenhouse's sum)
   * - coupling
     - 0.700
     - 0.692 at DC, 0.698 at 2.45 GHz (0.682 by Greenhouse's sum)
   * - series resistance of a half at 27 C
     - 1.57 ohm
     - 1.71 and 1.81 ohm at DC, 2.08 and 2.19 ohm at 2.45 GHz
   * - Q of a half at 2.45 GHz and 27 C
     - 8 (the specification's)
     - 5.58 with the metal alone, 5.46 over its ground (the lower half)
   * - winding capacitance
     - 36.9 fF
     - 59.8 fF
   * - ground under the winding
     - 280.4 fF to the substrate, lossless
     - poly shield: 398 fF to the shield, in series with 14.6, 7.3 and 14.6 ohm of
       strips and ring at PAD, the tap and RFO
   * - tap lead
     - 37.8 fF on CT
     - 33.96 um of met3: 0.179 ohm at DC and 27 C, 0.300 ohm on the core path's footing
       (budget 0.3 ohm), 57.2 pH, 210 fF on CT
   * - geometry
     -
     - met4 and met5 stacked, 4 turns of 11 um at 1.6 um, 176.7 um outside and
       196.9 x 196.9 um with the shield's ring, met3 crossings and tap lead

The halves and coupling were tuned on the extracted core at every corner for the least
worst-corner loss with S11 at most -18 dB (``make tune``), with k inside what the
generator can draw. Before that retune, the coil tuned for the schematic's 666 fF tap
gave a worst S11 of -17.1 dB and a worst loss of 0.669 dB at ss_hot on the drawn tap
(``signoff sim signoff/daupad.toml rf``). After it, the figures are -18.3 dB and
0.541 dB (table above).

The drawn column is from ``make coil`` on the spiral in ``coil/tcoil.toml``. Its
inductance and coupling come from a partial-inductance solve of the winding as drawn
(Ruehli, Inductance calculations in a complex integrated circuit environment, IBM
Journal of Research and Development, 1972): each piece of each metal split into
filaments, finer towards the edges, with the crossings, the via arrays and the port
leads in the solve and the tap lead solved apart. Its resistance at 2.45 GHz carries the
skin and proximity effects, the mutual resistance of the halves and an estimate of the
eddy loss in the silicon. The kit gives no substrate resistivity, so the silicon under
the winding is taken over 1 to 20 ohm cm (Yue and Wong, Physical modeling of spiral
inductors on silicon, IEEE Transactions on Electron Devices, 2000), at whichever value
costs most. At its worst the silicon cost the pad about 0.34 dB, so the spiral is drawn
over a patterned ground shield of poly strips (Yue and Wong, On-chip spiral inductors with
patterned ground shields for Si-based RF ICs, IEEE Journal of Solid-State Circuits,
1998), which took the pad's worst loss with the drawn coil from 1.214 to 0.875 dB in
the search (``make coil-search``) although it adds capacitance. ``make coil`` writes the
solved spiral as ``ip/tcoil_drawn.sp``, whose ladders follow the solve within 0.26% in R
and 0.04% in L from 2.3 to 2.5 GHz, and the model reads it.

The drawn spiral's Q falls short of what the drawn coil needs. At ss_hot the model's
loss goes about as 0.09 + 3.6/Q dB at k 0.70, so a Q of about 6.5 leaves 0.65 dB, and
about 7.3 is needed at k 0.60 and 8.3 at k 0.50. The spiral that draws the lumped coil's
0.815 nH and k 0.70 with its tap lead held to 0.3 ohm reaches 5.46, and the pad with it,
on the halves, coupling and bridge tuned for the lumped coil, loses 0.875 dB at ss_hot
and reaches -14.27 dB of S11 there (model bench, rows ``loss_drawn_coil`` and
``s11_drawn_coil``, reported; ``signoff sim signoff/daupad.toml model`` at each corner).
You should expect this drawn coil to miss the 0.8 dB limit at ss_hot by about 0.08 dB
until the coil is retuned for it, and to meet it at the other four corners (0.483 to
0.720 dB). Holding the tap lead to its 0.3 ohm made it 33.96 um wide and put 210 fF on
CT; before the lead was held to its budget, with every lead at the 17.76 um that the
strike alone allows, the search's best spiral lost 0.827 dB. The table of solved Q that
the search writes (``coil/q_table.csv``, over the poly shield, ``make coil-search``)
shows where a retune can go: at k 0.70 the Q passes 6.5 from about 0.8 nH (6.67), at k
0.60 the best spirals reach 6.7 to 8.3, and at k 0.50 they reach 8.5 to 9.3. Those
spirals are wider than the one drawn and carry more capacitance, which the retune must
count as well.

The coil's width is set by the strike. Every piece of its path carries 1.5 A for
100 ns at no more than 0.1 A/um\ :sup:`2` of cross-section: the winding (7.13 um of
met4 and met5 stacked, which also holds over each met3 cut of a three-metal winding, or
11.9 um of met5 alone), each crossing's underpass (17.8 um of met3), the tap lead
(at least 17.8 um of met3, drawn wider to hold its 0.3 ohm) and every via3 and via4
array, each cut held to the same density over its own area. The kit states only average-current ratings for its cuts, which a 100 ns
pulse does not approach, so this is a design rule of the coil and not a rating from the
kit.

Noise figure
------------

The noise figure is an estimate from ngspice's ``.noise`` at 2.45 GHz: the output noise
of the pad's own devices over the source's share, with the far port's fixture left out
and the source referred to 290 K. The model gives the noise figure of the passive pad
from its available gain at its physical temperature, and the two agree within 0.001 dB
at every corner.

Changes from the published front end
------------------------------------

The T-coil front end with the protection at the coil's tap was published for
broadband CMOS receivers (Galal and Razavi, Broadband ESD protection circuits in CMOS
technology, IEEE Journal of Solid-State Circuits, 2003). daupad changes it as follows:

- The devices are the kit's 1.8 V nfet_01v8 and pfet_01v8, the supply of the receiver
  behind the pad, so the protection and the LNA device share one oxide and one
  breakdown.
- The diodes are MOS drain junctions, 515 pfet fingers to VDD and 167 nfet fingers to
  VSS with their gates tied off, written one finger an instance. Their drops at 1.5 A
  include each instance's body and drain resistance, which the kit's models carry.
- The match is narrowed to 2.3 to 2.5 GHz. The coil is tuned for the least loss in
  that band at every corner rather than for a constant resistance from DC, so it can
  absorb the bond pad, the far port and the drift of the junctions with temperature.
- The bridge is a cap_mim_m3_1 drawn in the core beside the winding's own capacitance,
  so that it follows the kit's capacitor corners and the coil's layout can change
  without moving it.
- An RC-triggered clamp (a 394 kohm res_high_po and 1.8 pF MIM timer, three inverters
  and a 3000 um nfet_01v8) returns the positive strike from VDD to VSS, because the
  pfet diode leads the strike to a supply that has no path of its own.

Open items
----------

The tap capacitance misses its 700 fF row at 840 fF. The diodes are 616 fF and the
drawn wiring 222 fF, after three recorded attempts that took the wiring down from
832 fF, and the li on the 682 fully contacted drains alone is about 76 fF. The row is
held out of reach, and the coil is tuned for the drawn tap, so the RF rows are met at
every corner with it. signoff can't judge the coil's metal-only cell, so the kit's
KLayout deck checks it instead (``make coil-drc``, clean).
