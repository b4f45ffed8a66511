Tuner skipped the commented load capacitors
===========================================

Once the pad and core capacitors carried their reasons as inline comments
(``cbond PAD VSS 60f $ ...``), ``design/tune_tcoil.py`` read 0 fF on the pad and
616 fF on the tap at tt instead of 74 fF and 666 fF, because its pattern for a
capacitor line ended at the value and passed over any line that did not match. Tuned
on those loads it proposed a 237 um spiral and a 14.7 um bridge, which the whole-pad
check put at -17.25 dB worst S11 at ss_hot (``design/tune_tcoil.py``, schematic).
The committed coil and bridge were not changed by that run.

Fix
---

The tuner now strips inline comments before it reads a capacitor, and stops on any
capacitor line that it cannot read. It again reproduces the committed values:
0.954 nH a half, k = 0.564, a 7.5 um bridge and -19.76 dB worst S11 at ss_hot.
