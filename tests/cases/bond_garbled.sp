* daupad_bond with a capacitor line short of its value
.subckt daupad_bond PAD CT RFO VDD VSS
cbond PAD VSS 42.11f
clead_pad PAD VSS
clead_rfo RFO VSS 43.92f
.ends daupad_bond
