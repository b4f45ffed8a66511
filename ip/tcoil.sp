* tcoil lumped T-coil

* halves and coupling, tuned on the extracted core with the drawn pad's bond pad and
* leads for the least worst-corner loss of the drawn coil with both coils at -15 dB
* of S11 or better (make tune)
.param l_half = 9.1e-10
.param k_coil = 0.695

* winding loss at the specification's Q 8, r_half = 1.75 ohm at 27 C
.param q_coil = 8
.param f_q = 2.45g
.param r_half = {2*3.14159265*f_q*l_half/q_coil}
.param tc_al = 3.9e-3

* Capacitances and tap lead of the drawn spiral (coil/tcoil.toml, 4 turns of 9 um
* met3, met4 and met5 over a poly shield), written by make tune from its solve. The
* ground under the winding is taken lossless here. The lead carries the whole strike,
* so it is held to 0.3 ohm on the core path's footing.
.param c_wind = 7.29e-14
.param c_sub = 5.497e-13
.param lead_r = 0.1934
.param lead_l = 5.762e-11
.param c_lead = 1.923e-13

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
