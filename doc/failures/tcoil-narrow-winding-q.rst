Narrow winding cannot reach Q = 8
=================================

The first winding was 10 um of met5 at 2 um spacing, three turns and 192 um outside
(``design/tune_tcoil.py --width 10``, numpy two-port and whole-pad ngspice check of
the schematic at all five corners, log ``build/work_tcoil/tune_width10.log``). It met
S11 and loss with the modelled Q of 8, with a worst loss of 0.497 dB at ss_hot. Its
own DC resistance is 2.75 ohm a half at 29 mohm per square, which is a Q of 4.4 at
2.45 GHz before any skin or proximity loss, so the modelled 1.53 ohm was optimistic.

Cause
-----

Met5 is 1.26 um thick, and a 0.8 nH half needs about 950 um of winding. At 10 um
width that is 95 squares.

Fix
---

The winding is 20 um wide, which gives 1.87 ohm a half at DC and a DC Q of 7.9. The
wider winding brings 527 fF to substrate, and the retuned coil still meets S11 with
a worst of -19.76 dB. The worst loss rises to 0.598 dB at ss_hot. Note that the
drawn coil's Q at 2.45 GHz will be somewhat below 8, so you should read the loss
margin against the 0.8 dB limit with that in mind.
