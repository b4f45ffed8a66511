daupad datasheet
================

daupad is an ESD-protected RF input pad for a 2.45 GHz receiver on SKY130. The bond
pad feeds a centre-tapped T-coil, whose tap carries a gate-grounded nfet_01v8 diode
to VSS and a gate-to-VDD pfet_01v8 diode to VDD, both conducting through their drain
junctions. A cap_mim_m3_1 bridges the coil, and an RC-triggered rail clamp returns a
positive strike from VDD to VSS. The coil turns the diodes' capacitance into part of
a 50 ohm match from 2.3 to 2.5 GHz, so the LNA behind the pad sees at most 0.8 dB of
loss at every corner from -40 to 125 C with the lumped coil's Q of 8 and without the
leads' series resistance (see Open items, and Coil for what the drawn spiral
gives).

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
     - 1.62 to 1.98 V, ramped over 10 us or longer (Conditions), and the positive
       strike's return through the clamp
   * - VSS
     - ground
     - ground and substrate

The pad passes DC, so PAD and RFO sit at the LNA's input bias. The whole pad is one
cell, ``daupad``, 494.2 x 221.9 um (0.110 mm\ :sup:`2`), drawn by ``layout/pad.py``
(``make pad``). It holds the bond pad (a 60 x 70 um opening in met5, as the kit's bare
bond pad), the coil (``tcoil``, 192.3 um outside with its shield ring) and the core
(``daupad_core``, 196.7 x 120.0 um), with the leads between them. Place the cell with
the bond pad at the die edge. RFO leaves at the bottom edge on met5, and VDD and VSS
are labelled on the core's met4. Keep your own metal 30 um or more from the coil's
outer turn, because the coil is solved with no neighbours.

.. image:: pad.png

The core is drawn by ``layout/core.py`` and the coil by the coil generator.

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

The rail clamp stays off on a supply ramp of 10 us (ramp bench, Results). A faster
ramp can fire it, and a 1 us ramp does (the ramp bench run once with every supply
ramped over 1 us, tt, extracted core), so ramp VDD over 10 us or longer.

The pfet diodes' capacitance returns through VDD, so decouple VDD on chip beside the
pad to make it an RF ground at 2.45 GHz. Every RF figure is with VDD held by an ideal
source. Through a bond wire, with only the pad's own capacitance on VDD, the match and
the loss can fail (rf run once at ss_hot with VDD reached through 1 nH and 0.2 ohm,
extracted core).

Results
-------

Every figure in this table is from one run, ``signoff run signoff/daupad.toml``
made by ``bash .ci/run`` in a fresh clone, on the extracted core with the lumped coil
attached (Q 8), unless the source column names the drawn coil's solve in its place.
That run ends ``SIGNOFF OPEN``, on the drawn coil's loss rows and their fault, which
``signoff/pending`` holds out of reach. Min and max are over the five corners, and typ
is tt.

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
     - -28.3 dB
     - -20.5 dB
     - -15.13 dB (ss_hot)
     - -12 dB
     - extracted
   * - insertion loss at 2.45 GHz
     - rf
     - 0.364 dB
     - 0.504 dB
     - 0.778 dB (ss_hot)
     - 0.8 dB
     - extracted
   * - loss of a 0 dBm tone, transient, VDD up
     - tone
     - 0.364 dB
     - 0.504 dB
     - 0.779 dB (ss_hot)
     - 0.8 dB
     - extracted
   * - noise figure, .noise estimate
     - rf
     - 0.25 dB
     - 0.45 dB
     - 0.83 dB (ss_hot)
     - reported
     - extracted
   * - worst S11 with the drawn coil, 2.3 to 2.5 GHz
     - rf_drawn
     - -28.0 dB
     - -19.7 dB
     - -14.81 dB (ss_hot)
     - -12 dB
     - extracted, drawn coil's solve
   * - insertion loss with the drawn coil at 2.45 GHz
     - rf_drawn
     - 0.531 dB
     - 0.660 dB
     - 0.916 dB (ss_hot)
     - 0.8 dB (out of reach)
     - extracted, drawn coil's solve
   * - tap peak at +1.5 A, core path and tap lead drop added
     - esd_pos
     - 4.07 V
     - 4.22 V
     - 4.43 V (ss_cold)
     - 4.5 V
     - extracted
   * - pad peak at +1.5 A
     - esd_pos
     - 5.91 V
     - 6.86 V
     - 8.08 V (ss_hot)
     - reported
     - extracted
   * - tap minimum at -1.5 A, core path and tap lead drop added
     - esd_neg
     - -2.92 V (ss_cold)
     - -2.84 V
     - -2.77 V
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
     - 5.5e-12
     -
     - 0.05, at tt
     - model and extracted
   * - model minus netlist, loss at 2.45 GHz
     - model
     -
     - 8.2e-10 dB
     -
     - 0.3 dB, at tt
     - model and extracted
   * - model's worst loss, -40 to 125 C
     - model
     - 0.639 dB (ff)
     - 0.688 dB
     - 0.778 dB (ss)
     - 0.8 dB
     - model
   * - model's worst loss, -40 to 125 C, drawn coil (``ip/tcoil_drawn.sp``)
     - model
     - 0.769 dB (ff)
     - 0.822 dB
     - 0.916 dB (ss)
     - 0.8 dB (out of reach)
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
     - -3.05 V (ss_hot)
     - 2.70 V and -2.84 V
     - 3.00 V (ss_hot)
     - reported
     - extracted
   * - LNA gate-to-source, -1.5 A strike
     - esd_neg
     - -1.94 V (ss_hot)
     - -1.83 V and 1.86 V
     - 1.93 V (ss_cold)
     - reported
     - extracted

The tap capacitance is from ``signoff run signoff/daupad_core.toml`` in the same CI
run. The model takes the core's and the far port's admittances from its own runs of
the extracted core at the corner's process and supply, and adds the lumped coil and
the bond pad to them. It agrees with the whole pad's netlist to about 1e-9, because
it combines the same linear blocks. Its temperature fit, made from -40, 27 and 125 C,
predicts 85 C within 1.7e-4 in S11 and 2.7e-4 dB in loss. ``make touchstone`` writes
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

.. image:: curve_s11_drawn.png

.. image:: curve_loss_drawn.png

These two are the pad with the drawn coil's solved netlist (``ip/tcoil_drawn.sp``) in
place of the lumped coil, from the rf_drawn bench at each corner. The loss at ss_hot
stays above the specification's 0.8 dB across the band (section Coil).

.. image:: curve_tap.png

The tap capacitance is swept over temperature with ``--at temp`` at tt, ss_hot and
ff_hot. It rises by about 19 fF from -40 to 125 C at tt.

.. image:: curve_esd_pos.png

.. image:: curve_esd_neg.png

The strike waveforms are at tt. The dotted line is the tap's figure with the drop of
the core's path and the coil's tap lead added.

.. image:: curve_ramp.png

Protection
----------

The +1.5 A and -1.5 A pulses are 100 ns long with 2 ns edges, into the unpowered pad
with VSS grounded and VDD reached only through the clamp. The benches raise the drive
until the flat top carries 1.5 A. A positive strike flows through the pfet diode to
VDD and through the clamp to VSS, and a negative one through the nfet diode from VSS.
The whole pad's drawn path adds 0.619 ohm to the positive strike and 0.622 ohm to the
negative one, counted by ``layout/pad.py`` at the kit's high resistances with the
metal at 125 C. That is the coil's tap lead from its landing on the innermost turn
(0.300 ohm, ``make coil``), the pad's tap lead and the met5 sheet over the core's CT
plates (0.057 ohm), and the core's metal, vias and tap contacts (``layout/core.py``)
without its CT strap, which the sheet feeds. The strike benches add the path times
the peak pad current to the tap's extremes, because the extraction keeps capacitance only, so the tap figures are
those of the coil's tap, which the LNA follows.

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
-3.05 V at ss_hot, comes at the trailing edge of the positive strike, where the
coupling MIM pulls the gate below VSS as RFO falls.

Coil
----

.. list-table::
   :header-rows: 1

   * - Figure
     - Lumped coil (``ip/tcoil.sp``)
     - Drawn spiral (``make coil``, filament solve)
   * - inductance of each half
     - 0.910 nH
     - 0.879 and 0.879 nH at DC, 0.866 nH at 2.45 GHz (0.895 nH by Greenhouse's sum)
   * - coupling
     - 0.695
     - 0.734 at DC, 0.739 at 2.45 GHz (0.723 by Greenhouse's sum)
   * - series resistance of a half at 27 C
     - 1.75 ohm
     - 1.69 and 1.82 ohm at DC, 2.11 and 2.24 ohm at 2.45 GHz
   * - Q of a half at 2.45 GHz and 27 C
     - 8 (the specification's)
     - 5.94 with the metal alone, 5.74 over its ground (the lower half)
   * - winding capacitance
     - 72.9 fF
     - 72.9 fF
   * - ground under the winding
     - 549.7 fF, lossless, a quarter at each end and half at the winding's tap
     - poly shield: 137, 275 and 137 fF to the shield at PAD, the tap and RFO, in
       series with 13.5, 6.7 and 13.5 ohm of strips and ring
   * - tap lead
     - 0.193 ohm, 57.6 pH and 192.3 fF, the drawn lead's
     - 34.6 um of met3: 0.179 ohm at DC and 27 C, 0.193 ohm at 2.45 GHz, 0.300 ohm on
       the core path's footing (budget 0.3 ohm), 57.6 pH, 192.3 fF on CT
   * - geometry
     -
     - met3, met4 and met5 stacked, 4 turns of 9 um at 1.6 um, 172.1 um outside, met3
       crossings and tap lead, the winding's met3 cut and rejoined round them

The lumped coil is the drawn one at the specification's Q of 8: it carries the drawn
spiral's winding and ground capacitances and its tap lead, so that the two stay one
design. Its halves and coupling were tuned on the extracted core at every corner
(``make tune``) for the least worst-corner loss of the drawn coil, estimated as the
lumped coil at the Q that the table of solved spirals gives, with both coils at
-15 dB of S11 or better at every corner, with the whole pad's drawn bond pad and
leads. The generator draws them within 1.7% in inductance and 4.1% in coupling by
Greenhouse's sum (``make coil``).

Before the retune, the coil's halves (0.815 nH, k 0.70) had been tuned for a lumped
coil with the first, narrower spiral's capacitances and a 37.8 fF tap lead. With the
whole tap lead of the spiral then drawn (0.193 ohm and 210 fF), the lumped coil gave
-15.63 dB and 0.643 dB at ss_hot and the drawn coil -14.27 dB and 0.875 dB (``signoff
sim signoff/daupad.toml rf`` and ``rf_drawn --corner ss_hot``). After that retune the
figures were -15.53 dB and 0.736 dB for the lumped coil and -15.59 dB and 0.869 dB for
the drawn coil at ss_hot. The lumped coil's loss rose because it then carried the drawn
spiral's 550 fF of ground capacitance in place of 280 fF. The whole pad's drawn bond
pad and leads, and the retune for them, give -15.13 dB and 0.778 dB for the lumped
coil and -14.81 dB and 0.916 dB for the drawn coil at ss_hot (table in Results).

The drawn column is from ``make coil`` on the spiral in ``coil/tcoil.toml``. Its
inductance and coupling come from a partial-inductance solve of the winding as drawn
(Ruehli, Inductance calculations in a complex integrated circuit environment, IBM
Journal of Research and Development, 1972): each piece of each metal split into
filaments, finer towards the edges, with the crossings, the via arrays and the port
leads in the solve and the tap lead solved apart. Its resistance at 2.45 GHz carries
the skin and proximity effects, the mutual resistance of the halves and an estimate of
the eddy loss in the silicon. The kit gives no substrate resistivity, so the silicon
under the winding is taken over 1 to 20 ohm cm (Yue and Wong, Physical modeling of
spiral inductors on silicon, IEEE Transactions on Electron Devices, 2000), at
whichever value costs most. Over that silicon the pad with the chosen spiral loses
1.266 dB at the worst corner (``make coil-search``, model with the solved netlist on
the extracted core), so it is drawn over a patterned ground shield of poly strips (Yue
and Wong, On-chip spiral inductors with patterned ground shields for Si-based RF ICs,
IEEE Journal of Solid-State Circuits, 1998), which took it to 0.869 dB on the estimated bond pad and leads although it
adds capacitance (``make coil-search``). ``make coil`` writes the solved spiral as
``ip/tcoil_drawn.sp``, whose ladders follow the solve within 0.31% in R and 0.03% in L
from 2.3 to 2.5 GHz, and the model and the rf_drawn bench read it.

The drawn coil misses the specification's loss at ss_hot. The pad with it loses
0.916 dB there, and 0.531 to 0.769 dB at the other four corners (rf_drawn, extracted
core, on the drawn pad's loads). The rows that hold the drawn coil to 0.8 dB are held
out of reach after three recorded attempts at the retune (failure notes "Drawn coil's loss, attempt 1 of 3" to
"3 of 3"). Every tuning that the generator can draw left the pad near 0.87 dB at
ss_hot on the estimated bond pad and leads, and the drawn ones add about 0.05 dB, because the spiral's Q is 4.5 to 7.3 wherever its tap lead is held to 0.3 ohm,
and its shield and tap lead put 0.6 to 0.9 pF on the coil's nodes. With the chosen
spiral, removing the shield's capacitance alone would save 0.19 dB, the tap lead's
0.09 dB, and a 20% cut in the winding's resistance 0.10 dB (``design/tune_tcoil.py
--drawn-parts``, model on the extracted core). You should expect the drawn coil to
lose 0.916 dB at ss_hot, and more with the leads' resistance (Open items).

The coil's width is set by the strike. Every piece of its path carries 1.5 A for
100 ns at no more than 0.1 A/um\ :sup:`2` of cross-section: the winding (7.13 um of
met4 and met5 stacked, which also holds over each met3 cut of a three-metal winding, or
11.9 um of met5 alone), each crossing's underpass (17.8 um of met3), the tap lead
(at least 17.8 um of met3, drawn wider to hold its 0.3 ohm) and every via3 and via4
array, each cut held to the same density over its own area. The kit states only average-current ratings for its cuts, which a 100 ns
pulse does not approach, so this is a design rule of the coil and not a rating from the
kit.

Transformer for the pad pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The balun-fed differential pad pair, not built yet, takes its two T-coils from one
symmetric transformer: two interleaved centre-tapped windings, P and N, with N the
mirror of P, so that the windings aid for differential current. ``make pair-coil`` draws
the transformer in ``coil/tpair.toml``, checks it in the kit's KLayout deck (clean), and
solves its four halves with filaments. ``make pair-search`` chose it, outside CI (12
solves, 112 s with JOBS=2). The figures below are from ``make pair-coil``, the metal
alone at 27 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - windings
     - 2 turns each of 8 um met4 and met5 at 2 um, 278.8 um outside, met3 crossings,
       poly shield, 299.0 x 299.0 um drawn
   * - each half at 2.45 GHz
     - 0.717 nH, 2.57 to 2.69 ohm, Q 4.1 to 4.3
   * - differential coil at 2.45 GHz
     - L_d 1.174 nH, k_d 0.599, Q_d 7.15
   * - common coil at 2.45 GHz
     - L_c 0.259 nH, k_c 0.101
   * - capacitance
     - 70, 141 and 70 fF to ground at PAD, CT and RFO of each winding, 129 fF
       between the taps and 35 to 38 fF between neighbouring nodes of P and N,
       150 fF on each tap lead
   * - tap leads
     - 31.72 um, 0.299 ohm each on the core path's footing

The generator draws only the plain interleave today, because patterns whose crossings
jump rings need braided crossings. The plain interleave reaches k_d of 0.50 to 0.57 at
the lone coil's 0.910 nH, short of its 0.695, so the search retuned L_d for the coupling
that can be drawn, with the core's bridge unchanged. One side of the pair under
differential drive, daupad's circuit with the transformer's differential coil, gives
these figures through the model, each the worst from -40 to 125 C at the corner's
process and supply (reported rows of ``signoff run signoff/daupad.toml`` made by
``bash .ci/run`` in a fresh clone). The pair's own binding rows come with the pair.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt process
     - ss process
     - ff process
     - Specification's limit, for the pad
   * - differential loss at 2.45 GHz, lumped at Q 8 on L_d
     - 0.827 dB
     - 0.925 dB
     - 0.766 dB
     - 0.8 dB
   * - differential S11 from 2.3 to 2.5 GHz, lumped
     - -18.66 dB
     - -15.34 dB
     - -26.29 dB
     - -12 dB
   * - differential loss at 2.45 GHz, drawn transformer
     - 0.915 dB
     - 1.013 dB
     - 0.854 dB
     - 0.8 dB
   * - differential S11 from 2.3 to 2.5 GHz, drawn transformer
     - -18.70 dB
     - -15.42 dB
     - -26.17 dB
     - -12 dB

The loss misses 0.8 dB with both transformers, because the coupling that can be drawn
is low and the capacitance between the windings (129 fF between the taps) counts twice
in differential drive.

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

The drawn coil's loss misses 0.8 dB at ss_hot at 0.916 dB (section Coil). Its rows,
and the planted fault that names the loss row, are held out of reach, and the drawn
coil's S11 row, which the same fault fails, is met at every corner.

The whole pad's top cell is clean in the kit's KLayout deck and Magic's full rules
(``make pad-drc``), but signoff can't compare or extract it, because PAD, CT and RFO
are one net through the coil. ``make pad-connect`` shows instead that each lead
reaches its own pin of the core and no other, and the cell stands in
``signoff/pending`` as a tool row. The leads enter the netlist as the capacitances
worked out from their drawn shapes. Their series resistance and inductance are not in
it. The longest stretches on the RF path, PAD's band from the bond pad to the coil
(about 110 um) and RFO's from the coil to its pin (about 120 um), are mostly 12 um of met5,
about 0.4 and 0.5 ohm at 125 C. That resistance adds loss that no figure in this
datasheet carries. With it the lumped coil's loss at ss_hot is over 0.8 dB, and the
drawn coil's is over 0.916 dB (rf and rf_drawn run once at ss_hot with the two
resistances added to a copy of the pad's netlist, extracted core).
