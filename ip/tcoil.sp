* tcoil lumped T-coil

* halves and coupling, tuned on the extracted core for the least worst-corner loss
* of the drawn coil with both coils at -16 dB of S11 or better (make tune)
* The drawn pad's loads came later. With them the worst S11 is -14.6 dB at ss_hot,
* and no drawable coil holds -16 dB at every corner, so make tune at its own aim
* finds no coil.
.param l_half = 0.895n
.param k_coil = 0.695

* winding loss at the specification's Q 8, r_half = 1.72 ohm at 27 C
.param q_coil = 8
.param f_q = 2.45g
.param r_half = {2*3.14159265*f_q*l_half/q_coil}
.param tc_al = 3.9e-3

* Capacitances and tap lead of the drawn spiral (coil/tcoil.toml, 4 turns of 9 um
* met3, met4 and met5 over a poly shield), written by make tune from its solve. The
* ground under the winding is taken lossless here. The lead carries the whole strike,
* so it is held to 0.3 ohm on the core path's footing.
.param c_wind = 72.9f
.param c_sub = 549.7f
.param lead_r = 0.1934
.param lead_l = 57.62p
.param c_lead = 192.3f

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
