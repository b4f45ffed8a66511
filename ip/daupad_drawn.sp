* daupad_drawn pad with the drawn coil

* daupad_bond is the bond pad and leads of daupad, in ip/daupad.sp
.subckt daupad_drawn PAD RFO VDD VSS
xcoil PAD CT RFO VSS tcoil_drawn
xcore PAD CT RFO VDD VSS daupad_core
xbond PAD CT RFO VDD VSS daupad_bond
.ends daupad_drawn
