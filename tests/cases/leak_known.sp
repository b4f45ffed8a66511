* known leakage currents
* The tap draws nfet_leak to VSS and takes pfet_leak from VDD, so the pad's
* own current is their difference.
.subckt esd_dual CT VDD VSS
Inleak CT VSS {nfet_leak}
Ipleak VDD CT {pfet_leak}
.ends esd_dual

.subckt daupad PAD RFO VDD VSS
Rcoil PAD RFO 1
xtap PAD VDD VSS esd_dual
.ends daupad
