* tcoil_drawn drawn T-coil
* Written by make coil (python -m coil) from coil/tcoil.toml; do not edit.
* signoff holds this file equal to build/coil/tcoil_drawn.sp.
* met3+met4+met5 winding, 4 turns of 9 um at 1.6 um, 172.1 um outside, crossings and tap lead on met3 (17.76 and 34.6 um)

.param tc_al = 0.0039

* each half as R0 + L0 + (R1 || L1), the solve's R and L at DC and 2.45 GHz
.param pad_r0 = 1.6894 pad_l0 = 8.0956e-10 pad_r1 = 2.1842 pad_l1 = 6.961e-11
.param rfo_r0 = 1.8206 rfo_l0 = 8.1033e-10 rfo_r1 = 2.1585 rfo_l1 = 6.9093e-11
* series inductors' coupling for the solved mutual inductance at 2.45 GHz
.param k_ladder = 0.78989
.param c_wind = 7.2895e-14

* ground under the winding: poly shield, 2 um strips at 0.5 um slots
* rsi is the shield's strips and ring to VSS; csi (1e-18 F) stands in for the silicon branch that a shield does not have
.param sub_pad_cox = 1.3742e-13 sub_pad_rsi = 13.484 sub_pad_csi = 1e-18
.param sub_tap_cox = 2.7484e-13 sub_tap_rsi = 6.7421 sub_tap_csi = 1e-18
.param sub_rfo_cox = 1.3742e-13 sub_rfo_rsi = 13.484 sub_rfo_csi = 1e-18

* tap lead from the landing to CT, solved apart
.param lead_r = 0.19338 lead_l = 5.7622e-11 lead_c = 1.9227e-13

.subckt tcoil_drawn PAD CT RFO VSS

* PAD half, PAD to the tap landing
r_pad0 PAD pad1 {pad_r0} tc1={tc_al}
l_pad0 pad1 pad2 {pad_l0}
r_pad1 pad2 tap {pad_r1} tc1={tc_al}
l_pad1 pad2 tap {pad_l1}

* RFO half, the tap landing to RFO
r_rfo1 tap rfo2 {rfo_r1} tc1={tc_al}
l_rfo1 tap rfo2 {rfo_l1}
l_rfo0 rfo2 rfo1 {rfo_l0}
r_rfo0 rfo1 RFO {rfo_r0} tc1={tc_al}

* halves aid for current from PAD to RFO
k_halves l_pad0 l_rfo0 {k_ladder}
c_wind PAD RFO {c_wind}

* ground under the winding, each node's oxide or shield capacitance in series with
* the silicon's or the shield's resistance and the silicon's capacitance
c_pad_ox PAD sub_pad {sub_pad_cox}
r_pad_si sub_pad VSS {sub_pad_rsi}
c_pad_si sub_pad VSS {sub_pad_csi}
c_tap_ox tap sub_tap {sub_tap_cox}
r_tap_si sub_tap VSS {sub_tap_rsi}
c_tap_si sub_tap VSS {sub_tap_csi}
c_rfo_ox RFO sub_rfo {sub_rfo_cox}
r_rfo_si sub_rfo VSS {sub_rfo_rsi}
c_rfo_si sub_rfo VSS {sub_rfo_csi}

* tap lead
r_lead tap lead1 {lead_r} tc1={tc_al}
l_lead lead1 CT {lead_l}
c_lead CT VSS {lead_c}
.ends tcoil_drawn
