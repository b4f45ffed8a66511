* daupad top
.subckt daupad PAD RFO VDD VSS
xcoil PAD CT RFO tcoil
xcore PAD CT RFO VDD VSS daupad_core

* bond pad and lead-in, estimated
cbond PAD VSS 60f
clead_pad PAD VSS 10f
clead_rfo RFO VSS 10f
.ends daupad
