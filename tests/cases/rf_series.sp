* resistive pads for the rf benches
* Each pad is a series resistor into a 50 ohm far port, unequal between the
* lumped and drawn pads, so a bench that takes the other pad fails.
.subckt daupad PAD RFO VDD VSS
rseries PAD RFO 25
.ends daupad

.subckt daupad_drawn PAD RFO VDD VSS
rseries PAD RFO 50
.ends daupad_drawn

.subckt lna_port RFO VCM VLNA VBIAS VSS
rload RFO VCM 50
xlna VLNA VBIAS VSS VSS sky130_fd_pr__nfet_01v8
.ends lna_port

* stand-in for the kit's device, with its instance name inside
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b standin w=10u l=1u
.model standin nmos level=1 vto=0.5 kp=100u
.ends sky130_fd_pr__nfet_01v8
