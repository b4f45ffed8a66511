* daupad_bond with a capacitor to a node that is not a pin
.subckt daupad_bond PAD CT RFO VDD VSS
cbond PAD VSS 42.11f
clead_rfo RFO GATE 43.92f
.ends daupad_bond
