* tpair_drawn drawn symmetric transformer
* Written by make pair-coil (python -m coil.pair) from the transformer's filament solve; do not edit.
* 2 turns a winding of 8 um met4+met5 at 2 um, 278.8 um outside, pattern [0, 1, 2, 3]

.param tc_al = 0.0039

* each half as R0 + L0 + (R1 || L1), the solve's R under differential drive and L
* at DC and 2.45 GHz
.param p1_r0 = 2.2444 p1_l0 = 6.8627e-10 p1_r1 = 1.0689 p1_l1 = 4.1645e-11
.param p2_r0 = 2.3576 p2_l0 = 6.8606e-10 p2_r1 = 1.0666 p2_l1 = 4.1586e-11
.param n1_r0 = 2.244 n1_l0 = 6.8628e-10 n1_r1 = 1.0685 n1_l1 = 4.1637e-11
.param n2_r0 = 2.3572 n2_l0 = 6.8607e-10 n2_r1 = 1.0661 n2_l1 = 4.1578e-11
* series inductors' couplings for the solved mutual inductances at 2.45 GHz
.param k_p1p2 = 0.53199 k_p1n1 = -0.66664 k_p1n2 = -0.49396
.param k_p2n1 = -0.49396 k_p2n2 = -0.66657 k_n1n2 = 0.53199
.param c_pn_pad = 3.7437e-14 c_pn_tap = 1.2872e-13 c_pn_rfo = 3.7435e-14
.param c_pn_pad_tap = 3.5246e-14 c_pn_pad_rfo = 2.1612e-16 c_pn_tap_pad = 3.5126e-14 c_pn_tap_rfo = 3.7767e-14 c_pn_rfo_pad = 2.1612e-16 c_pn_rfo_tap = 3.7887e-14
.param c_p_wind = 1.4047e-14 c_n_wind = 1.4046e-14

* ground under the windings: poly shield, 2 um strips at 0.5 um slots
* rsi is the shield's strips and ring to VSS, and csi stands in for the
* silicon branch that a shield does not have
.param sub_p_pad_cox = 7.0393e-14 sub_p_pad_rsi = 27.548 sub_p_pad_csi = 1e-18
.param sub_p_tap_cox = 1.4079e-13 sub_p_tap_rsi = 13.774 sub_p_tap_csi = 1e-18
.param sub_p_rfo_cox = 7.0393e-14 sub_p_rfo_rsi = 27.548 sub_p_rfo_csi = 1e-18
.param sub_n_pad_cox = 7.0393e-14 sub_n_pad_rsi = 27.548 sub_n_pad_csi = 1e-18
.param sub_n_tap_cox = 1.4079e-13 sub_n_tap_rsi = 13.774 sub_n_tap_csi = 1e-18
.param sub_n_rfo_cox = 7.0393e-14 sub_n_rfo_rsi = 27.548 sub_n_rfo_csi = 1e-18

* tap leads from the landings to CTP and CTN, solved apart
.param lead_p_r = 0.19209 lead_p_l = 4.7339e-11 lead_p_c = 1.5025e-13
.param lead_n_r = 0.19209 lead_n_l = 4.7339e-11 lead_n_c = 1.5025e-13

.subckt tpair_drawn PADP CTP RFOP PADN CTN RFON VSS

* P winding, PADP to RFOP
r_p1_0 PADP p1a {p1_r0} tc1={tc_al}
l_p1_0 p1a p1b {p1_l0}
r_p1_1 p1b tapp {p1_r1} tc1={tc_al}
l_p1_1 p1b tapp {p1_l1}
r_p2_1 tapp p2b {p2_r1} tc1={tc_al}
l_p2_1 tapp p2b {p2_l1}
l_p2_0 p2b p2a {p2_l0}
r_p2_0 p2a RFOP {p2_r0} tc1={tc_al}

* N winding, PADN to RFON
r_n1_0 PADN n1a {n1_r0} tc1={tc_al}
l_n1_0 n1a n1b {n1_l0}
r_n1_1 n1b tapn {n1_r1} tc1={tc_al}
l_n1_1 n1b tapn {n1_l1}
r_n2_1 tapn n2b {n2_r1} tc1={tc_al}
l_n2_1 tapn n2b {n2_l1}
l_n2_0 n2b n2a {n2_l0}
r_n2_0 n2a RFON {n2_r0} tc1={tc_al}

* couplings, each positive where the halves aid for currents from PAD to RFO
k_p1p2 l_p1_0 l_p2_0 {k_p1p2}
k_p1n1 l_p1_0 l_n1_0 {k_p1n1}
k_p1n2 l_p1_0 l_n2_0 {k_p1n2}
k_p2n1 l_p2_0 l_n1_0 {k_p2n1}
k_p2n2 l_p2_0 l_n2_0 {k_p2n2}
k_n1n2 l_n1_0 l_n2_0 {k_n1n2}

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

* ground under the windings, each node's oxide or shield capacitance in series with
* the silicon's or the shield's resistance and the silicon's capacitance
c_p_pad_ox PADP sub_p_pad {sub_p_pad_cox}
r_p_pad_si sub_p_pad VSS {sub_p_pad_rsi}
c_p_pad_si sub_p_pad VSS {sub_p_pad_csi}
c_p_tap_ox tapp sub_p_tap {sub_p_tap_cox}
r_p_tap_si sub_p_tap VSS {sub_p_tap_rsi}
c_p_tap_si sub_p_tap VSS {sub_p_tap_csi}
c_p_rfo_ox RFOP sub_p_rfo {sub_p_rfo_cox}
r_p_rfo_si sub_p_rfo VSS {sub_p_rfo_rsi}
c_p_rfo_si sub_p_rfo VSS {sub_p_rfo_csi}
c_n_pad_ox PADN sub_n_pad {sub_n_pad_cox}
r_n_pad_si sub_n_pad VSS {sub_n_pad_rsi}
c_n_pad_si sub_n_pad VSS {sub_n_pad_csi}
c_n_tap_ox tapn sub_n_tap {sub_n_tap_cox}
r_n_tap_si sub_n_tap VSS {sub_n_tap_rsi}
c_n_tap_si sub_n_tap VSS {sub_n_tap_csi}
c_n_rfo_ox RFON sub_n_rfo {sub_n_rfo_cox}
r_n_rfo_si sub_n_rfo VSS {sub_n_rfo_rsi}
c_n_rfo_si sub_n_rfo VSS {sub_n_rfo_csi}
.ends tpair_drawn
