Eddy estimate did not settle with the box
=========================================

The substrate estimate integrates sigma omega\ :sup:`2` / 2 times \|A\|\ :sup:`2` over
the silicon, with A the vector potential of the winding's centre line. The first cut
integrated over a box round the spiral and doubled the box to show that the integral
had settled. Each doubling raised it again, by 25%, then 10%, then 4.6%.

Cause
-----

Two causes, one inside the other. The winding's centre line was integrated open, from
PAD to RFO, which leaves a net current moment, so A fell only as 1/r far off and the
integral diverged. Closed, the coil is a dipole and A falls as 1/r\ :sup:`2`, but the
integral outside a box of size R still falls only as 1/R, so doubling the box keeps
adding a share.

Fix
---

The centre line is closed from RFO's foot back to PAD's, and the estimate takes a box
four outer dimensions wide and deep and adds the tail as the difference of that box
and its half-size box (2 I(R) - I(R/2)). Doubling the box then moves the estimate by
0.07%, and ``tests/test_coil_substrate.py`` holds it to 1%. The estimate counts the
whole half-space, silicon beyond a skin depth included, so it errs high.
