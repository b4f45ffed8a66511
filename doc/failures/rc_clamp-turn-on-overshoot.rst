Rail overshoot before the clamp turns on
========================================

When the 1.5 A pulse (2 ns rise) is forced into the clamp alone, VDD overshoots
to between 2.6 and 3.6 V within the first 0.1 ns, before the inverter chain
lifts the clamp gate. Once the gate is up, VDD settles to 2.05 V at ss_hot,
inside the 2.1 V budget. The figures come from the pulse run of
``design/size_clamp.py`` on the schematic. The first cut gave 3.27 V at ss_hot,
and a second cut with a weaker first-stage pfet gave 3.62 V.

Cause
-----

The bare clamp has only about 1.5 pF on VDD, so the rising current charges it
faster than any stage can respond. At the first instant every internal node is
at 0 V. ``stage1`` must be pulled up through ``xp1`` before ``xn2`` can hold
``stage2`` low, and until then ``xn3`` holds the gate against the coupling
through the clamp's own gate-drain overlap.

Fix
---

``xp1`` was widened to 8 um at l=0.35, so ``stage1`` follows VDD sooner, and
``xn3`` was cut to 10 um, so it does not hold the gate down on the edge. The
overshoot at ss_hot fell to 3.13 V. The slow ramp and the on-time budgets are
still met with these sizes.

The remaining overshoot depends on the rail capacitance and source impedance
that the clamp sees. You must therefore judge it in the pad's own positive
pulse testbench, where the tap peak includes it.
