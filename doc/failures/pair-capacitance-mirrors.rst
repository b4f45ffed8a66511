Capacitance between the windings, mirrors alone
===============================================

The first transformer netlists carried the capacitance between P and N only from each
node of P to its mirror on N (PAD to PAD, tap to tap, RFO to RFO). The solved pair in
``coil/tpair.toml`` as first drawn had 35 to 43 fF more from P's PAD to N's tap, from
P's tap to N's RFO and the same the other way (``make pair-coil``), and 14 fF from PAD to
RFO across each winding's own turns, none of which reached the netlists or the model.

Cause
-----

The writers' input held one capacitance for each mirror pair of nodes, and the
differential half-circuit turned each into 2C to ground.

Fix
---

The writers and the model carry all nine capacitances from a node of P to a node of N,
and each winding's own PAD to RFO capacitance. In the differential half-circuit a
capacitor from P's node a to N's node b stamps half its admittance on (a, a), (b, b),
(a, b) and (b, a), the differential mode of the six-port, which a test holds against
the six-port's own reduction.
