* daupad_bond with a word for a capacitance
.subckt daupad_bond PAD CT RFO VDD VSS
cbond PAD VSS 42.11f
clead_pad PAD VSS large
.ends daupad_bond
