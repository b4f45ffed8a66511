Drawn pad loads and the loss margin
===================================

With the first drawn pad's loads in ``daupad_bond`` (PAD 96 fF, RFO 44 fF, CT 70 fF
and 13 fF from PAD to RFO, against the estimates of 70 fF on PAD and 10 fF on RFO),
the lumped coil's loss at ss_hot rose from 0.736 dB to 0.799 dB against the 0.8 dB
limit, and the worst S11 from -15.53 dB to -14.57 dB (``signoff sim
signoff/daupad.toml rf --corner ss_hot``, extracted core). The tuner found no coil
that held -16 dB at every corner.

Cause
-----

Every lead was drawn 12 um wide on met5, the strike's width, including the stretches
that reach only the bridge MIM, and the CT sheet crossed all four rail lanes between
the CT plates.

Fix
---

The stretches that reach only the bridge, which carry well under a milliampere in a
strike, keep the bridge straps' 3 um, and the sheet crosses the far lanes only
beside the strap. The coil was retuned at the specification's stretch of -15 dB
(``make tune WRITE=--write``): 0.910 nH halves at k 0.695. The lumped coil then
gives 0.778 dB and -15.13 dB at ss_hot (same command).
