* tpair lumped symmetric transformer
* Written by make pair-coil (python -m coil.pair) from the transformer's filament solve; do not edit.
* 2 turns a winding of 8 um met4+met5 at 2 um, 278.8 um outside, pattern [0, 1, 2, 3]

* halves and couplings from the solved inductance matrix at 2.45 GHz
.param l_p1 = 7.1689e-10 l_p2 = 7.1663e-10 l_n1 = 7.1689e-10 l_n2 = 7.1663e-10
.param k_p1p2 = 0.50928 k_p1n1 = -0.63817 k_p1n2 = -0.47288
.param k_p2n1 = -0.47288 k_p2n2 = -0.63814 k_n1n2 = 0.50929

* Every half's loss is set for Q 8 on the differential half inductance, l_p1 less
* its mutual inductance to n1, so the differential coil has the specification's Q.
.param q_coil = 8
.param f_q = 2.45e+09
.param l_diff = {l_p1 - k_p1n1*sqrt(l_p1*l_n1)}
.param r_half = {2*3.141592653589793*f_q*l_diff/q_coil}
.param tc_al = 0.0039

* each winding's capacitance to VSS, the ground under it taken lossless, and P to N
.param c_p_pad = 7.0393e-14 c_p_tap = 1.4079e-13 c_p_rfo = 7.0393e-14
.param c_n_pad = 7.0393e-14 c_n_tap = 1.4079e-13 c_n_rfo = 7.0393e-14
.param c_pn_pad = 3.7437e-14 c_pn_tap = 1.2872e-13 c_pn_rfo = 3.7435e-14
.param c_pn_pad_tap = 3.5246e-14 c_pn_pad_rfo = 2.1612e-16 c_pn_tap_pad = 3.5126e-14 c_pn_tap_rfo = 3.7767e-14 c_pn_rfo_pad = 2.1612e-16 c_pn_rfo_tap = 3.7887e-14
.param c_p_wind = 1.4047e-14 c_n_wind = 1.4046e-14

* tap leads from the windings' taps to CTP and CTN
.param lead_p_r = 0.19209 lead_p_l = 4.7339e-11 lead_p_c = 1.5025e-13
.param lead_n_r = 0.19209 lead_n_l = 4.7339e-11 lead_n_c = 1.5025e-13

.subckt tpair PADP CTP RFOP PADN CTN RFON VSS

* P winding, PADP to RFOP
r_p1 PADP p1 {r_half} tc1={tc_al}
l_p1 p1 tapp {l_p1}
l_p2 tapp p2 {l_p2}
r_p2 p2 RFOP {r_half} tc1={tc_al}

* N winding, PADN to RFON
r_n1 PADN n1 {r_half} tc1={tc_al}
l_n1 n1 tapn {l_n1}
l_n2 tapn n2 {l_n2}
r_n2 n2 RFON {r_half} tc1={tc_al}

* couplings, each positive where the halves aid for currents from PAD to RFO
k_p1p2 l_p1 l_p2 {k_p1p2}
k_p1n1 l_p1 l_n1 {k_p1n1}
k_p1n2 l_p1 l_n2 {k_p1n2}
k_p2n1 l_p2 l_n1 {k_p2n1}
k_p2n2 l_p2 l_n2 {k_p2n2}
k_n1n2 l_n1 l_n2 {k_n1n2}

* from PAD to RFO across each winding's own turns
c_p_wind PADP RFOP {c_p_wind}
c_n_wind PADN RFON {c_n_wind}

* from each node of P to each node of N, mirrors first
c_pn_pad PADP PADN {c_pn_pad}
c_pn_tap tapp tapn {c_pn_tap}
c_pn_rfo RFOP RFON {c_pn_rfo}
c_pn_pad_tap PADP tapn {c_pn_pad_tap}
c_pn_pad_rfo PADP RFON {c_pn_pad_rfo}
c_pn_tap_pad tapp PADN {c_pn_tap_pad}
c_pn_tap_rfo tapp RFON {c_pn_tap_rfo}
c_pn_rfo_pad RFOP PADN {c_pn_rfo_pad}
c_pn_rfo_tap RFOP tapn {c_pn_rfo_tap}

* tap leads
r_lead_p tapp leadp {lead_p_r} tc1={tc_al}
l_lead_p leadp CTP {lead_p_l}
c_lead_p CTP VSS {lead_p_c}
r_lead_n tapn leadn {lead_n_r} tc1={tc_al}
l_lead_n leadn CTN {lead_n_l}
c_lead_n CTN VSS {lead_n_c}

* each winding to VSS
c_p_pad PADP VSS {c_p_pad}
c_p_tap tapp VSS {c_p_tap}
c_p_rfo RFOP VSS {c_p_rfo}
c_n_pad PADN VSS {c_n_pad}
c_n_tap tapn VSS {c_n_tap}
c_n_rfo RFON VSS {c_n_rfo}
.ends tpair
