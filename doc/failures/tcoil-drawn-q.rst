Drawn spiral reaches Q 4.2, not 8
=================================

The lumped coil keeps the specification's Q of 8 at 2.45 GHz, and every binding row
uses it. The spiral that draws the retuned halves and coupling (0.815 nH, k 0.70) is
four turns of 8 um met4 and met5, 161 um outside, and the coil generator estimates
its Q at 4.16 (``make coil``: 2.13 ohm a half at DC, Q 5.84 from the DC resistance
alone, and x1.41 for current crowding at 2.45 GHz). With that Q the model's loss
reaches 0.958 dB at ss_hot against the specification's 0.8 dB, and its worst S11
-17.46 dB (``make tune``, model on the extracted core's block runs at each corner's
own temperature).

Cause
-----

The strike's width rule sets the winding's floor (7.2 um of met4 and met5, or 11.9 um
of met5 alone), and every piece of the path must carry 1.5 A. The narrow, stacked
windings that reach these halves are short of Q 8 already at DC, and crowding adds
about 40% to their resistance at 2.45 GHz. The choice of k does not change this.
``design/tune_tcoil.py --drawn-table`` holds k, finds the best halves at Q 8 and draws
them:

.. list-table::
   :header-rows: 1

   * - k
     - L (nH)
     - loss at Q 8 (dB)
     - drawn spiral
     - Q estimate
     - loss with it (dB)
   * - 0.50
     - 1.010
     - 0.668
     - met4+met5, 3 x 10 um, 245 um
     - 5.33
     - 0.954
   * - 0.55
     - 0.960
     - 0.641
     - met4+met5, 4 x 10 um, 212 um
     - 5.08
     - 0.954
   * - 0.60
     - 0.900
     - 0.598
     - met4+met5, 4 x 9 um, 190 um
     - 4.73
     - 0.946
   * - 0.65
     - 0.835
     - 0.552
     - met4+met5, 4 x 7.13 um, 166 um
     - 4.34
     - 0.937
   * - 0.70
     - 0.815
     - 0.541
     - met4+met5, 4 x 8 um, 161 um
     - 4.16
     - 0.958

Every loss is the worst of the five corners.

Fix
---

None within the binding rows, because the lumped Q is the specification's. The
model bench prints the loss and S11 with the drawn spiral's Q at every corner
(rows ``loss_drawn_coil`` and ``s11_drawn_coil``, reported), and the datasheet
states them. You should expect a drawn coil to miss the loss limit at the hot
corners by about 0.16 dB. The estimate leaves out substrate loss, which can only
lower the Q further, and applies crowding to every turn, which overstates it.

The estimate itself was wrong in kind. It gave way to a filament solve of the drawn
winding with its substrate, and a shielded three-metal spiral then reaches a solved Q of
5.63 at these halves and coupling, with 0.827 dB of loss at ss_hot (failure notes
"Crowding rule ranked narrow windings first" and "Silicon under the winding cost
0.37 dB", and the datasheet, section Coil).

Holding the tap lead to its 0.3 ohm then moved the search's choice to a met4 and met5
spiral of four turns of 11 um, whose solved Q over the shield is 5.46, with 0.875 dB of
loss at ss_hot (failure note "Coil's tap lead over its resistance budget").
