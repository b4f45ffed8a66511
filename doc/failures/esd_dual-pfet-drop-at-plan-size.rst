pfet diode drop at the first size
=================================

The first size of the pfet diode, 200 fingers of 5 um at l=0.25, drops more than
1.5 V at +1.5 A. In ``benches/esd_dc.sp`` on the schematic netlist written by
``design/esd_netlist.py --pfet 200 5 0.25 --nfet 80 5 0.15``, it reads 1.557 V at tt
and 1.626 V at ss_cold (runs ``build/work_esd/plan_tt`` and ``plan_ss_cold``).

Cause
-----

The first estimate took the junction term too low. A one-finger DC sweep fits
njs = 1.363 for the pfet drain junction, and Is = 7.35e-20 A for a 5 um finger at
-40 C, so the junction alone drops about 1.07 V at 7.5 mA a finger. The 75 ohm of
drain and body resistance a finger adds 0.56 V.

Fix
---

``design/size_esd.py`` sizes the diode from the fitted junction at every corner.
The pfet diode is now 515 fingers of 2 um, which drop 1.499 V by the equation and
1.497 V in ``benches/esd_dc.sp`` at ss_cold. The nfet diode at the first size
(80 fingers of 5 um, 1.776 V at ss_cold) met its limit and was resized for
capacitance alone.
