Constant-resistance start misses S11
====================================

The constant-resistance T-coil sized for the tap alone does not match the pad. With
C = 666 fF (the esd_dual schematic and the 50 fF tap wiring at tt) and k = 0.521,
the equations give halves of 0.547 nH and a bridge of 52.5 fF. Drawn as a 211 um
spiral with a 3.6 um bridge MIM, the worst S11 from 2.3 to 2.5 GHz is -11.73 dB at
ss_hot, against the limit of -12 dB. The figure comes from the numpy two-port of
``design/tune_tcoil.py`` with the fixed loads from its ngspice runs of the schematic
(run folders ``build/work_tcoil/loads_<corner>``).

Cause
-----

The equations see only the tap. The winding's own substrate capacitance (360 fF at
211 um, half of it on CT), the pad's 74 fF and the far port's 149 fF are left out,
and the far-port resistor drifts from 42 to 59 ohm over the corners.

Fix
---

The half inductance and the bridge MIM are tuned with every load in place at all
five corners. The result is 0.954 nH a half on a 279 um spiral and a 7.5 um bridge
MIM, with a worst S11 of -19.76 dB at ss_hot in the whole-pad ngspice check. You
should rerun ``design/tune_tcoil.py`` whenever esd_dual changes.
