Drawn coil's loss, attempt 1 of 3
=================================

Retune: ``design/tune_tcoil.py`` swept the halves and coupling with the table's solved
Q at each point, holding both coils to -18 dB of S11 at every corner. The
capacitances and tap lead were first taken from the spiral that the table solved at
each point. With the table's first picks, the highest-Q spirals, no point held -18 dB,
because those spirals are 280 to 490 um wide three-metal windings with 0.9 to 1.7 pF
under them and up to 0.8 pF of tap lead. With the table made again from the spiral of
least worst-corner pad loss at each point, the sweep held -18 dB only with the lumped
coil at 0.789 to 0.812 dB at ss_hot (``design/tune_tcoil.py --loads table``). The capacitances and tap lead of the drawn spiral
(met4 and met5, 4 turns of 11 um, 176.7 um outside) were then held fixed over the
sweep (``--loads drawn``), and it chose 1.075 nH and k 0.65 at the drawn bridge.

Result: ``make coil-search`` around that point chose met4 and met5, 4 turns of 14 um
at 2 um, 227.5 um outside, whose tap lead had to be 43.7 um wide to hold 0.3 ohm and
put 340 fF on CT. The pad with it lost 0.891 dB at ss_hot with a worst S11 of -17.78
dB (the search's printout, model with the solved netlist on the extracted core), more
than the 0.875 dB of the spiral tuned for the lumped coil alone.

Next: at the larger inductance the spiral and its tap lead grew, which a sweep with
fixed capacitances can't see. Attempt 2 let them follow the table, scaled to the drawn
spiral's solve.
