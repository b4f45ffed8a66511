Drawn coil's loss, attempt 3 of 3
=================================

Retune: the anchored sweep with both coils held to -16 dB of S11 chose 0.895 nH and
k 0.695 at the drawn bridge.

Result: ``make coil-search`` around that point chose met3, met4 and met5, 4 turns of
9 um at 1.6 um, 172.1 um outside, over the poly shield, with a 34.6 um tap lead
(192 fF on CT). The pad with it loses 0.869 dB at ss_hot with a worst S11 of
-15.59 dB (``signoff sim signoff/daupad.toml rf_drawn --corner ss_hot``, extracted
core), and the model's worst loss with it from -40 to 125 C is the same 0.869 dB at
125 C. The lumped coil at Q 8 with this spiral's capacitances loses 0.736 dB at ss_hot
with -15.53 dB of S11 (``rf --corner ss_hot``). This design is kept.

Analysis: on the previous spiral, the model bench's drawn-coil network moved as follows
at ss_hot when one part was changed at a time: winding resistance cut by 20%, -0.10 dB;
tap lead capacitance removed, -0.12 dB; shield capacitance removed, -0.21 dB; the bridge
moved from -100 to +60 fF, within 0.012 dB. Scaling that spiral's halves at constant Q
with any coupling up to 0.80 and any of those bridges never went below 0.80 dB with
S11 at -18 dB. Across every aim from -12 to -18 dB the sweep's estimate of the drawn
loss stayed within 0.933 to 0.958 dB. Meeting 0.8 dB at ss_hot needs about half the
ground and tap-lead capacitance or about 25% more Q, which no spiral of the generator's
families reaches with its tap lead held to 0.3 ohm. The rows
``insertion_loss_drawn`` and ``model_loss_worst_drawn_db`` stay printed as unmet,
out of reach, with 0.869 dB.
