Clamp driver pfet leaking at ff_hot
===================================

The first cut of ``rc_clamp`` drew 27.8 uA from VDD when idle at ff_hot
(1.98 V, 125 C), against 0.02 uA at tt. The figure comes from the idle run of
``design/size_clamp.py`` on the schematic.

Cause
-----

The third inverter's pfet (``xp3``, 200 um) was drawn at l=0.15 and is off
while the clamp is idle. At ff_hot the pfet_01v8 tables give 135 nA/um of
off-current at l=0.15 but only 0.73 nA/um at l=0.18, because the minimum
length bin rolls off its threshold much further. The same holds for any other
wide pfet at minimum length.

Fix
---

``xp3`` and ``xp2`` are drawn at l=0.18. The idle current at ff_hot fell to
1.38 uA (most of it the clamp's own off-current), and the gate still rises to
1 V within 0.44 ns of the pulse at ff_hot.
