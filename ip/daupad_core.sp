* daupad core
.subckt daupad_core PAD CT RFO VDD VSS

* tap protection and rail clamp
xesd CT VDD VSS esd_dual
xclamp VDD VSS rc_clamp

* bridge, 7.5 x 7.5 um (117 fF at tt) beside the winding's own 35 fF, as
* design/tune_tcoil.py sets it. The top plate is on RFO so that the bottom
* plate's substrate capacitance lands on the pad, where the first half absorbs it.
xbridge RFO PAD sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* wiring estimates, dropped once the core is drawn and extracted
cwire_ct CT VSS 50f $ tap wiring to 682 diode fingers, as budgeted
cwire_bottom PAD VSS 4f $ bridge MIM's bottom plate and its via stack
cwire_vdd VDD VSS 20f $ VDD rail from the pfet diode to the clamp
.ends daupad_core
