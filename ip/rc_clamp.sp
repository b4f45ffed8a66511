* rc_clamp rail clamp
.subckt rc_clamp VDD VSS

* timer resistor, serpentine of 12 legs
* 12 x (100.25 / 1.0) = 1204 squares x 325 ohm plus 12 heads of 0.3 kohm, 394 kohm at tt
xr1 VDD r1 VSS sky130_fd_pr__res_high_po w=1 l=100 $ w=1 for matching, 100 sq a leg
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=1 l=100 $ as xr1
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=1 l=100 $ as xr1
xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=1 l=100 $ as xr1
xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=1 l=100 $ as xr1
xr6 r5 r6 VSS sky130_fd_pr__res_high_po w=1 l=100 $ as xr1
xr7 r6 r7 VSS sky130_fd_pr__res_high_po w=1 l=100 $ as xr1
xr8 r7 r8 VSS sky130_fd_pr__res_high_po w=1 l=100 $ as xr1
xr9 r8 r9 VSS sky130_fd_pr__res_high_po w=1 l=100 $ as xr1
xr10 r9 r10 VSS sky130_fd_pr__res_high_po w=1 l=100 $ as xr1
xr11 r10 r11 VSS sky130_fd_pr__res_high_po w=1 l=100 $ as xr1
xr12 r11 timer VSS sky130_fd_pr__res_high_po w=1 l=100 $ as xr1

* timer capacitor
xc timer VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, RC 0.72 us with 394 kohm

* first inverter, trip point low so the lagging timer reads high on a slow ramp
xn1 stage1 timer VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 3.8x the pfet drive, on-time 275 ns at ff_cold
xp1 stage1 timer VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ l=0.35 cuts subthreshold at low supply, w=8 lifts stage1 fast

* second inverter
xn2 stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ pulls stage2 down while stage1 is still rising
xp2 stage2 stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ weak, load is only 245 fF, 1.2 mA

* third inverter
xn3 gate stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ small to avoid fighting the gate on an edge, turn-off is slow anyway
xp3 gate stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.18 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ 25 mA into 2.6 pF, l=0.18 as l=0.15 leaks 135 nA/um at ff_hot

* clamp, 10 x 300 um, 1.5 A at 2.05 V at ss_hot, 4.5 nA off at tt
xm1 VDD gate VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ 60 fingers of 5 um
xm2 VDD gate VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ as xm1
xm3 VDD gate VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ as xm1
xm4 VDD gate VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ as xm1
xm5 VDD gate VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ as xm1
xm6 VDD gate VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ as xm1
xm7 VDD gate VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ as xm1
xm8 VDD gate VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ as xm1
xm9 VDD gate VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ as xm1
xm10 VDD gate VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ as xm1
.ends rc_clamp
