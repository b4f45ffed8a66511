* tpair with l_n2 left out

* halves and couplings from the solved inductance matrix at 2.45 GHz
.param l_p1 = 4.9848e-10 l_p2 = 4.9848e-10 l_n1 = 4.9848e-10
.param k_p1p2 = 0.30091 k_p1n1 = -0.62189 k_p1n2 = -0.48146
.param k_p2n1 = -0.48146 k_p2n2 = -0.62189 k_n1n2 = 0.30091

* Every half's loss is set for Q 8 on the differential half inductance, l_p1 less
* its mutual inductance to n1, so the differential coil has the specification's Q.
.param q_coil = 8
.param f_q = 2.45e+09
.param l_diff = {l_p1 - k_p1n1*sqrt(l_p1*l_n1)}
.param r_half = {2*3.141592653589793*f_q*l_diff/q_coil}
.param tc_al = 0.0039

* each winding's capacitance to VSS, the ground under it taken lossless, and P to N
.param c_p_pad = 7e-14 c_p_tap = 1.4e-13 c_p_rfo = 7e-14
.param c_n_pad = 7e-14 c_n_tap = 1.4e-13 c_n_rfo = 7e-14
.param c_pn_pad = 2e-14 c_pn_tap = 4e-14 c_pn_rfo = 2e-14
.param c_pn_pad_tap = 5e-15 c_pn_pad_rfo = 5e-15 c_pn_tap_pad = 5e-15 c_pn_tap_rfo = 5e-15 c_pn_rfo_pad = 5e-15 c_pn_rfo_tap = 5e-15
.param c_p_wind = 1.4e-14 c_n_wind = 1.4e-14

* tap leads from the windings' taps to CTP and CTN
.param lead_p_r = 0.2 lead_p_l = 5.8e-11 lead_p_c = 1.9e-13
.param lead_n_r = 0.2 lead_n_l = 5.8e-11 lead_n_c = 1.9e-13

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

* from each node of P to its mirror on N
c_pn_pad PADP PADN {c_pn_pad}
c_pn_tap tapp tapn {c_pn_tap}
c_pn_rfo RFOP RFON {c_pn_rfo}
c_pn_pad_tap PADP tapn {c_pn_pad_tap}
c_pn_pad_rfo PADP RFON {c_pn_pad_rfo}
c_pn_tap_pad tapp PADN {c_pn_tap_pad}
c_pn_tap_rfo tapp RFON {c_pn_tap_rfo}
c_pn_rfo_pad RFOP PADN {c_pn_rfo_pad}
c_pn_rfo_tap RFOP tapn {c_pn_rfo_tap}
c_p_wind PADP RFOP {c_p_wind}
c_n_wind PADN RFON {c_n_wind}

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
