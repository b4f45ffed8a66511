Leakage tables read the channel alone
=====================================

The first gm/ID tables took the off-current and the diode leakage from the
device's ``[id]``, which is the channel current. It leaves out the drain
junction's reverse current, so a 5 um pfet finger at l = 0.25 um read 21.7 pA at
ff_hot against 63.5 pA at its terminal (``design/gmid.py``, schematic).

The tables now read the current of a source of the device's own at the drain,
so both columns count the junction. Any size that rests on them was checked
again by its own one-finger run.
