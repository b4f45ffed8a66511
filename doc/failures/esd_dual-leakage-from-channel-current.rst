Diode leakage read from the channel current
===========================================

The ff_hot leakage of the pfet diode, scaled from the ``ileak_diode_a_per_um``
column of ``build/gmid/pfet_ff_hot_off.csv``, was predicted at 4.5 nA for 515
fingers of 2 um at l=0.25. The schematic netlist draws 20.3 nA from VDD at ff_hot
with CT at 0.99 V (``design/size_esd.py --verify``, run ``build/work_esd/tap_ff_hot``).

Cause
-----

That column is the device's own drain current ``[id]``, which is the channel
current alone. It leaves out the reverse current of the drain junction and the
simulator's gmin across it. A 5 um pfet finger at l=0.25 leaks 63.5 pA at its
terminal against 21.7 pA in the table.

Fix
---

``design/size_esd.py`` reads the leakage of each finger width and length from the
source current of its own one-finger runs, and picks the length from those. Its
prediction now equals the netlist run (20.3 nA pfet, 16.9 nA nfet, 3.4 nA at the pad).
The pad stays far inside its 1 uA limit, so the diode lengths are unchanged.
