Drawn coil's loss, attempt 2 of 3
=================================

Retune: the sweep took Q, capacitances and tap lead from the table scaled so that they
equal the drawn spiral's solve at its own half inductance and coupling (``--loads
anchored``), holding both coils to -18 dB of S11 at every corner. It chose 1.02 nH and
k 0.695 at the drawn bridge.

Result: ``make coil-search`` around that point chose met3, met4 and met5, 4 turns of
10 um, 192.3 um outside, with 240 fF of tap lead. The pad with it lost 0.876 dB at
ss_hot with a worst S11 of -17.93 dB (the search's printout, model with the solved
netlist on the extracted core). With that spiral's own capacitances in the lumped
coil, the lumped coil at Q 8 lost 0.784 dB at ss_hot with -17.77 dB of S11 (``make
tune`` with the halves held at 1.02 nH and k 0.695, whole-pad netlist check, extracted
core), 0.016 dB inside the specification's limit. A second sweep anchored on that
spiral found no point that held -18 dB for both coils with the lumped coil inside
0.8 dB, and letting the bridge move by -100 to 100 fF gained at most 0.015 dB of the
drawn coil's estimated loss (``design/tune_tcoil.py --bridge -100 100 10``).

Next: the -18 dB aim costs the lumped coil about 0.05 dB at ss_hot and the drawn coil
nothing, so attempt 3 aimed at -16 dB.
