* daupad_bond with one capacitor of each kind
.subckt daupad_bond PAD CT RFO VDD VSS
cground PAD VSS 40f $ PAD to ground
cbetween PAD RFO
+ 10f
ctap CT VDD 20f
creversed VSS RFO 30f
.ends daupad_bond
