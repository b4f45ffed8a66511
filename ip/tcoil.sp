* tcoil lumped T-coil

* halves and coupling, tuned on the extracted core for 2.3 to 2.5 GHz at all
* five corners (make tune), k at the top of what the coil generator draws
.param l_half = 0.815n
.param k_coil = 0.70

* winding loss at the specification's Q 8, r_half = 1.57 ohm at 27 C
.param q_coil = 8
.param f_q = 2.45g
.param r_half = {2*3.14159265*f_q*l_half/q_coil}
.param tc_al = 3.9e-3

* The drawn spiral (4 turns of 8 um met4 and met5, 161 um outside) reaches
* only Q 4.2 by the generator's estimate; the model reports the loss with it.

* winding and substrate capacitances of that spiral (make coil)
.param c_wind = 36.9f
.param c_sub = 280.4f

* Tap lead of the chosen spiral (make coil), 33.96 um of met3 from the landing on
* the innermost turn to the CT strap. R and L come from its filament solve at
* 2.45 GHz, and C is to the shield and the turns it passes under. The lead carries
* the whole strike, so it is held to 0.3 ohm on the core path's footing.
.param lead_r = 0.19317
.param lead_l = 57.178p
.param c_lead = 209.6f

.subckt tcoil PAD CT RFO

* halves aid for current from PAD to RFO
r1 PAD n1 {r_half} tc1={tc_al}
l1 n1 tap {l_half}
l2 tap n2 {l_half}
r2 n2 RFO {r_half} tc1={tc_al}
k12 l1 l2 {k_coil}

* winding's own bridge
cwind PAD RFO {c_wind}

* The substrate returns to node 0 because the coil has no VSS pin, so every
* bench must ground VSS. A quarter goes to each end, half to the winding's tap.
csub_pad PAD 0 {c_sub/4}
csub_ct tap 0 {c_sub/2}
csub_rfo RFO 0 {c_sub/4}

* tap lead from the winding's tap to the core's CT strap
rlead tap lead1 {lead_r} tc1={tc_al}
llead lead1 CT {lead_l}
clead CT 0 {c_lead}
.ends tcoil
