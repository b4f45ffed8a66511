* daupad core
.subckt daupad_core PAD CT RFO VDD VSS

* tap protection and rail clamp
xesd CT VDD VSS esd_dual
xclamp VDD VSS rc_clamp

* bridge, 7.5 x 7.5 um (117 fF at tt) beside the winding's own 35 fF, as
* design/tune_tcoil.py sets it. The top plate is on RFO so that the bottom
* plate's substrate capacitance lands on the pad, where the first half absorbs it.
xbridge RFO PAD sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
.ends daupad_core
