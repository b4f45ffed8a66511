* lna_port far-port fixture

* gate bias at tt for gm/ID 12 at 1 mA (design/size_lna.py)
.param vbias_lna = 0.807

* The bias holds with VLNA at 0.9 V, the drain voltage of the gm/ID table.

.subckt lna_port RFO VCM VLNA VBIAS VSS

* far-port load, 8 x 400 ohm (head included) in parallel is 50.0 ohm at tt
xload1 RFO VCM VSS sky130_fd_pr__res_high_po w=4 l=3.66
xload2 RFO VCM VSS sky130_fd_pr__res_high_po w=4 l=3.66
xload3 RFO VCM VSS sky130_fd_pr__res_high_po w=4 l=3.66
xload4 RFO VCM VSS sky130_fd_pr__res_high_po w=4 l=3.66
xload5 RFO VCM VSS sky130_fd_pr__res_high_po w=4 l=3.66
xload6 RFO VCM VSS sky130_fd_pr__res_high_po w=4 l=3.66
xload7 RFO VCM VSS sky130_fd_pr__res_high_po w=4 l=3.66
xload8 RFO VCM VSS sky130_fd_pr__res_high_po w=4 l=3.66

* coupling, 1.07 pF is 10 x the gate's 106 fF, so the gate sees 91% of RFO
xcouple RFO GATE sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* gate bias, 10 kohm against the 50 ohm load takes under 0.5% of the power
xbias VBIAS GATE VSS sky130_fd_pr__res_high_po w=1 l=29.62

* input device, 16 fingers of 5 um at L 0.25 for gm/ID 12 at 1 mA (fT 18 GHz)
xlna VLNA GATE VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=16
+ ad=23.20 as=23.20 pd=89.28 ps=99.28
.ends lna_port
