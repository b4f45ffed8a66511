Silicon under the winding cost 0.37 dB
=======================================

The first drawn-coil netlist put the substrate estimate under the winding: the oxide
capacitance in series with the silicon's resistance and capacitance, at the
resistivity between 1 and 20 ohm cm that draws the most power at 2.45 GHz. On the
chosen spiral (three-metal winding, four turns of 9 um at 1.6 um, 163.8 um outside) the
pad's worst-corner loss with the drawn coil was 1.206 dB (``make coil-search``, the
model on the extracted core's runs at all five corners, with the halves, coupling and
bridge of ``ip/tcoil.sp``). A met4 and met5 spiral of four turns of 9 um, 162.4 um
outside, gave 1.200 dB over the silicon and 0.829 dB with the silicon's resistance
shorted, so the silicon alone cost it 0.37 dB (the same model, run once).

Cause
-----

The oxide capacitance under a spiral of this size is 350 to 570 fF. The silicon's
resistance and capacitance scale together (R C = rho epsilon), so some resistivity in
the range always puts the silicon's resistance near 1 / (omega C), where the shunt
conductance peaks at about omega C\ :sub:`ox`\ :sup:`2` / 2 (C\ :sub:`ox` + C\ :sub:`si`),
2 to 4 mS. Across a 50 ohm match that is 0.3 to 0.6 dB, whatever the geometric factor
of the estimate, because the worst is taken over the range.

Fix
---

The generator draws a patterned ground shield of 2 um poly strips at 0.5 um slots under
the winding and its leads, in four triangles joined only at a ground ring that is cut
once, with its VSS pin on met1. The strips stop the electric field, and their slots
stop eddy currents in the shield. The shield's network (the winding's capacitance to it
in series with the strips and the ring, 5.8 and 7.8 ohm on the PAD and RFO branches)
draws about 0.09 mS against 2 mS, and the same spiral's worst loss falls to 0.827 dB in
the same run, although the shield adds capacitance that the coil is not yet tuned for
(worst S11 -14.97 dB). ``make coil-search`` decides by the pad's loss over both grounds
for every solved spiral, and the shield won on each.

The shield's first estimate left out the ring and the 5 um of strip beyond the winding,
and gave 33 uS where the drawn shield's own estimate gives 80 to 92 uS. Both are now
counted, checked against a strip-by-strip sum of the drawn strips.

In the search's last run, with every tap lead held to its 0.3 ohm, the shield again won
on each of the eight solved spirals, by 0.33 to 0.38 dB; the chosen met4 and met5
spiral of four turns of 11 um loses 1.214 dB over the silicon and 0.875 dB over the
shield (``make coil-search``, model on the extracted core at five corners).
