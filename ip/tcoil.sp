* tcoil lumped T-coil

* halves, tuned for 2.3 to 2.5 GHz at all five corners (design/tune_tcoil.py)
.param l_half = 0.954n

* coupling from Greenhouse's sum over a symmetric square spiral: 3 turns of
* 20 um met5 at 2 um spacing, 279 um outside, met4 crossings
.param k_coil = 0.564

* winding loss, r_half = 1.84 ohm at 27 C
.param q_coil = 8
.param f_q = 2.45g
.param r_half = {2*3.14159265*f_q*l_half/q_coil}
.param tc_al = 3.9e-3

* The 20 um winding has 1.87 ohm a half at DC, so skin and proximity loss
* at 2.45 GHz will take the drawn coil's Q somewhat below 8.

* winding capacitances from the sky130A Magic metal5 rows: sidewall between
* turns and the two crossings, weighted by the square of their share of the
* PAD to RFO voltage, and 2580 um of winding over substrate
.param c_wind = 35.3f
.param c_sub = 527f

.subckt tcoil PAD CT RFO

* halves aid for current from PAD to RFO
r1 PAD n1 {r_half} tc1={tc_al}
l1 n1 CT {l_half}
l2 CT n2 {l_half}
r2 n2 RFO {r_half} tc1={tc_al}
k12 l1 l2 {k_coil}

* winding's own bridge
cwind PAD RFO {c_wind}

* The substrate returns to node 0 because the coil has no VSS pin, so every
* bench must ground VSS. A quarter goes to each end, half to the tap.
csub_pad PAD 0 {c_sub/4}
csub_ct CT 0 {c_sub/2}
csub_rfo RFO 0 {c_sub/4}
.ends tcoil
