* daupad top
.subckt daupad PAD RFO VDD VSS
xcoil PAD CT RFO tcoil
xcore PAD CT RFO VDD VSS daupad_core
xbond PAD CT RFO VDD VSS daupad_bond
.ends daupad

* bond pad and leads, from the drawn pad
* Each value is worked out by layout/pad.py from the drawn pad's areas, edges and
* crossings with the kit's nominal area, fringe, overlap and side-wall figures
* (make pad writes them to build/gds/daupad_loads.json). They are nominal at every
* corner.
.subckt daupad_bond PAD CT RFO VDD VSS
cbond PAD VSS 42.11f $ bond pad, met5 area and fringe
clead_pad PAD VSS 42.31f $ PAD lead, area and fringe, ring under it
clead_rfo RFO VSS 36.39f $ RFO lead, area and fringe, ring under it
cpad_rfo PAD RFO 1.05f $ PAD band crossing RFO met3
clead_ct CT VSS 44.05f $ tap lead and sheet, area and fringe, VSS rails
clead_ct_vdd CT VDD 11.01f $ sheet over the VDD rails and its edge by them
cside_pad_rfo PAD RFO 3.66f $ PAD and RFO leads side by side
cside_ct_pad CT PAD 2.39f $ CT and PAD leads side by side
cside_ct_vss CT VSS 2.72f $ CT and VSS leads side by side
.ends daupad_bond
