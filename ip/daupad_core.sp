* daupad core
.subckt daupad_core PAD CT RFO VDD VSS

* tap protection and rail clamp
xesd CT VDD VSS esd_dual
xclamp VDD VSS rc_clamp

* bridge, 7.5 x 7.5 um (117 fF at tt) beside the winding's own 73 fF. On the
* retuned coil at Q 8, 60 fF less saves 0.002 dB of worst loss but takes the worst
* S11 from -15.5 to -14.7 dB, and 60 fF more gains 1 dB of S11 but adds 0.026 dB
* to the drawn coil's estimated loss, which already misses its row
* (design/tune_tcoil.py --bridge-table), so the drawn size stands. The top plate is
* on RFO so that the bottom plate's substrate capacitance lands on the pad, where
* the first half absorbs it.
xbridge RFO PAD sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
.ends daupad_core
