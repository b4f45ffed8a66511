Drawn coil's loss over the limit at ss_hot
==========================================

With the drawn coil's solved netlist in place of the lumped coil, the pad loses
0.875 dB at 2.45 GHz at ss_hot against the specification's 0.8 dB, and its worst S11
there is -14.27 dB (``signoff sim signoff/daupad.toml rf_drawn --corner ss_hot``,
extracted core). At tt the same bench gives 0.616 dB and -18.87 dB.

Cause
-----

The halves, coupling and bridge are tuned for the lumped coil at Q 8, with 36.9 fF of
winding capacitance and 37.8 fF of tap lead. The drawn spiral reaches a solved Q of 5.46
over its poly shield, and its tap lead, held to 0.3 ohm, is 33.96 um wide and puts
210 fF on CT. At k 0.70 the pad needs a Q of about 6.5 to stay at 0.65 dB at ss_hot.

Fix
---

The coil was retuned for the drawn coil, with its Q and capacitances read from the
table of solved spirals, over three recorded attempts (failure notes "Drawn coil's
loss, attempt 1 of 3" to "3 of 3"). The chosen spiral, 4 turns of 9 um met3, met4 and
met5 at 172.1 um on halves of 0.895 nH and k 0.695, takes the worst S11 at ss_hot to
-15.59 dB but leaves the loss there at 0.869 dB (``signoff sim signoff/daupad.toml
rf_drawn --corner ss_hot``, extracted core). The rows ``insertion_loss_drawn`` and
``model_loss_worst_drawn_db`` are held out of reach with that figure in
signoff/pending.
