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
clead_pad PAD VSS 54.35f $ PAD lead, area and fringe, ring under it
clead_rfo RFO VSS 43.92f $ RFO lead, area and fringe, ring under it
cpad_rfo PAD RFO 4.19f $ PAD band crossing RFO met3
clead_ct CT VSS 50.52f $ tap lead and sheet, area and fringe, VSS rails
clead_ct_vdd CT VDD 19.01f $ sheet over the VDD rails and its edge by them
cside_pad_rfo PAD RFO 8.64f $ PAD and RFO leads side by side
cside_ct_pad CT PAD 4.74f $ CT and PAD leads side by side
cside_ct_vss CT VSS 3.48f $ CT and VSS leads side by side
.ends daupad_bond
