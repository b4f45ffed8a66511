* daupad top
.subckt daupad PAD RFO VDD VSS
xcoil PAD CT RFO tcoil
xcore PAD CT RFO VDD VSS daupad_core
xbond PAD RFO VSS daupad_bond
.ends daupad

* bond pad and lead-in, estimated
.subckt daupad_bond PAD RFO VSS
cbond PAD VSS 60f $ bond pad of about 60 x 60 um and its opening
clead_pad PAD VSS 10f $ lead-in from the pad to the coil's outer end
clead_rfo RFO VSS 10f $ lead-out from the coil to the LNA input
.ends daupad_bond
