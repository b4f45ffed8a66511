* daupad_bond with its old three pins
.subckt daupad_bond PAD RFO VSS
cbond PAD VSS 60f
clead_pad PAD VSS 10f
clead_rfo RFO VSS 10f
.ends daupad_bond
