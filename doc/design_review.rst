Design review
=============

The plan was reviewed twice before design work, its layout plan once more
before the core was drawn (cases L1 to L5), and its model and generator plan
before those were built (cases M1 to M5), and its drawn coil and whole pad plan
before the coil was solved (cases C1 to C6), and its differential pad pair plan
before the transformer was built (cases P1 to P6), each time by reviewers who were given
only the specification and the plan. The table keeps every case that held,
with the fix that the design carries and the test or run that shows it. A case
whose part is not built yet names the part, and the part stands in
``signoff/pending`` until it lands. Cases found while the design was built (S, D,
and W for the whole pad's drawing) are kept in the same table.

Severity is *fails* where the case breaks a binding row as planned, and *risk*
where it only narrows a margin or can hide a failure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ESD budgets left out the per-instance body network (about 31 ohm)
       and drain access resistance of every MOS. With 440 um of pfet as 44
       instances, the tap reaches 5.2 V at +1.5 A, and 23 nfet instances give
       -3.3 V.
     - fails
     - The diodes are sized for the pulses first, by the diode equation with
       both resistances, and written one finger an instance with its own
       junction geometry. The coil is built around the larger tap.
     - ``esd_dc`` forces +1.5 A and -1.5 A into CT of the extracted core and
       prints each diode's drop at every corner. ``esd_pos`` and ``esd_neg`` at
       every corner. The schematic and the extracted core give the same drops
       at tt (ratio 1.000, ``doc/esd_agreement.rst``).
   * - R2
     - The LNA fixture on the pad's VDD with its gate at VCM drew about 20 mA
       in ``idd``, and in ``esd_pos`` it conducted beside the clamp.
     - fails
     - ``lna_port`` has its own VLNA and VBIAS and an AC-coupled gate. The
       ESD benches tie VCM, VLNA and VBIAS to VSS.
     - ``idd`` prints ``idd_ua`` (the pad's VDD pin) and ``lna_supply_ma``
       apart. ``esd_pos`` prints ``fixture_peak_ma``. ``rf`` prints the LNA
       device's drain current and gm/ID at every corner.
   * - R3
     - The LNA device's gate capacitance was a quarter of its real value, and
       the model left it and the load resistor's real value out, so the model
       would miss the netlist's reflection by about 0.085.
     - fails
     - The device is sized for 1 mA, RFO has its own capacitance budget, and
       the model takes RFO's loading from a run of ``lna_port``.
     - ``model_reflection`` and ``model_reflection_vector`` at tt, and the
       model test that adds 300 fF at RFO (restated as a complex difference
       by M1).
   * - R4
     - The planted circuit faults of the first plan moved no row, and a patch
       to a cell's schematic alone changes nothing once the core is drawn.
     - fails
     - One fault in the coil (series resistance written as wLQ), one in the
       drawn clamp patched in schematic and layout together, and one in the
       bridge capacitor's layout.
     - The faults check of ``signoff run``: the coil fault fails
       ``insertion_loss`` and the model's ``model_loss_worst_db``, the timer
       fault ``ct_peak`` and the bridge fault LVS.
   * - R5
     - At the longest RC the chain holds the clamp gate at VDD until VDD is
       about 0.3 V, where a 3000 um clamp can draw about 1 mA at 125 C.
     - risk
     - The ramp is budgeted by its crossover supply against the supply at
       which the clamp draws 0.5 mA at 125 C.
     - ``ramp`` prints ``crossover_v`` beside ``clamp_peak_ma`` at every
       corner, and ``ramp_clamp_mismatch`` runs 20 samples.
   * - R6
     - With capacitance-only extraction, the 1.5 A path has no metal
       resistance in the signed-off netlist.
     - risk
     - ``layout/core.py`` counts each strike's path from the drawn geometry
       and writes it to an include that ``esd_pos`` and ``esd_neg`` read, so
       the drop is part of the rows (see S1 and L5).
     - The path report of ``make gds``, and ``esd_pos`` and ``esd_neg`` on the
       extracted core at every corner.
   * - R7
     - Pad leakage is a difference of two currents and can print negative.
     - risk
     - ``leak`` prints the magnitude of the pad current and each diode's share.
     - ``leak`` at ff_hot, and ``tests/test_leak_bench.py``, which runs the
       bench's measurement on known currents in both directions.
   * - S1
     - The ESD rows judged the tap without the metal drop of the core's
       high-current path, which the plan added only in the datasheet. A tap
       printed at 4.40 V passes but is 4.55 V with 0.1 ohm at 1.5 A.
     - fails
     - ``esd_pos`` and ``esd_neg`` add the path resistance times the peak pad
       current to ``ct_peak_v`` and subtract it from ``ct_min_v``. Each
       strike's path resistance is read from
       ``build/gds/daupad_core_paths.sp``, which ``layout/core.py`` writes.
     - ``tests/test_esd_bench.py`` (a resistive pad with unequal paths for the
       two polarities and known answers), and ``tests/test_layout_paths.py``.
   * - S2
     - A 1.5 A pulse written as 75 V behind 50 ohm delivers only about 1.40 A
       into a pad near 5 V, and the diodes see about 1.33 A.
     - fails
     - 1.5 A is the least current into PAD over the flat top. The ESD benches
       raise the charge voltage (secant steps, at most five runs) until it is
       reached, and rows ``esd_pos_current`` and ``esd_neg_current`` fail any
       run that falls short.
     - ``esd_pos`` and ``esd_neg`` at every corner, and
       ``tests/test_esd_bench.py``.
   * - L1
     - ``ramp`` probed the clamp gate inside ``daupad``, and signoff renames a
       probe into an extracted cell only under an instance in the deck
       itself, so every ramp run would be voided. ``esd_dc`` drove
       ``esd_dual``, which is no longer a listed cell.
     - fails
     - ``ramp`` and ``idd`` build the pad from its parts with ``daupad_core``
       at deck level, and ``esd_dc`` forces CT of a deck-level core with both
       rails at 0 V. The clamp gate is labelled in the core's top cell.
     - ``ramp`` and ``esd_dc`` at every corner on the extracted core, in
       ``signoff run signoff/daupad.toml``.
   * - L2
     - A tap ring one cut wide around the nfet array is about 3.2 ohm of p+
       licons, which adds 4.8 V to the tap minimum, and a large array breaks
       the latch-up distance rules.
     - fails
     - Densely contacted tap stripes are drawn between the finger rows of both
       diode arrays and of the clamp, and the tap licons are counted in both
       strike paths.
     - The path report of ``layout/core.py``, ``esd_pos`` and ``esd_neg``
       adding it, and Magic's DRC of the core in
       ``signoff run signoff/daupad_core.toml``.
   * - L3
     - Counting the licons on MOS sources and drains again would add 0.19 ohm
       (pfet drains) and 0.37 ohm (nfet drains), because the model's rsh x nrd
       already is that row of contacts.
     - risk
     - The path report leaves out source and drain licons and counts tap
       licons, mcon, vias and metal.
     - The path report of ``layout/core.py``, which names each part it counts.
   * - L4
     - A bridge fault patched in schematic and layout together still matches
       in LVS.
     - fails
     - The bridge fault patches ``layout/core.py`` alone.
     - ``fault_bridge_plate`` in ``signoff/daupad_core.toml``, caught by lvs.
   * - L5
     - A nominal path figure understates the drop at the slow, hot corner,
       because contacts and vias reach two to three times their nominal value
       and aluminium adds 38% at 125 C.
     - risk
     - The path is counted at the kit's high-resistance values with the metal
       at 125 C, and that one figure is added at every corner.
     - The path report of ``layout/core.py``, and ``esd_pos`` and ``esd_neg``
       on the extracted core at every corner.
   * - D1
     - The drawn wiring adds 222 fF to the tap's 616 fF of diodes, against a
       50 fF budget, because the li on 682 fully contacted drains alone
       extracts about 76 fF. The tap is 840 fF at tt against its 700 fF row.
     - fails
     - None within the row after three recorded attempts (failure note "Tap
       wiring over its capacitance budget"), which took the wiring from 832 fF
       to 222 fF. The row is held out of reach with its figure, and the coil
       is retuned for the drawn tap (see M4).
     - ``tap_capacitance`` in ``signoff run signoff/daupad_core.toml``, and
       ``rf`` and ``tone`` on the extracted core at every corner.
   * - M1
     - 300 fF added at RFO moves \|S11\| at 2.45 GHz by only about 0.02, but S11
       itself by about 0.10, so a model that misses a capacitance of that size
       passes the magnitude row.
     - fails
     - The model bench prints ``s11_vector_err``, the complex difference, beside
       the specification's ``s11_mag_err``, and a row of the project's own holds
       it to the same 0.05 at tt. The model reads the bond pad's and leads'
       capacitors from ``ip/daupad.sp`` and the far port from a run of ``lna_port``.
     - ``model_reflection_vector`` at tt, and the model test that adds 300 fF
       at RFO (complex difference 0.104).
   * - M2
     - Each model run includes the corner's header, which fixes one
       temperature. If that setting wins, the fit over temperature is flat and
       the 85 C check agrees exactly, so nothing fails.
     - fails
     - Every analysis sets its temperature with ``option temp`` and prints the
       temperature of that analysis, read from a probe (``temper`` times a
       unit AC source). The bench exits non-zero when a printed temperature
       differs from the one asked for, or when the core's admittances at -40
       and 125 C differ by less than 0.1%. Tried at tt and ss_hot with
       ``signoff sim`` before the model rested on it (the core moves 2.2% and
       2.4%), and once with the temperature lines removed, which stopped the
       bench.
     - The model bench at every corner, and ``tests/test_model_runs.py`` (a
       run whose temperature did not take, and one with equal admittances).
   * - M3
     - A generator compared with L and k that it wrote itself can't miss, and
       a sign slip that makes every mutual term aid raises L by 26 to 35%.
     - fails
     - ``ip/tcoil.sp`` keeps the tuner's own L and k, chosen on the model's
       network over a grid, and the generator's search must reproduce them.
       The sum of segment inductances is held by Grover's bar and filament
       formulas (antiparallel filaments negative) and by Mohan's current-sheet
       expression for a plain spiral.
     - ``tests/test_coil_inductance.py`` and ``tests/test_coil_search.py``
       (the search against ``ip/tcoil.sp``: L within 0.01%, k within 4.9%).
   * - M4
     - Retuning the coil around the drawn tap leaves the tap row unmet for good.
     - fails
     - No fix within the row (see D1). The row is held out of reach with its
       three attempts, and the coil is retuned on the extracted core at every
       corner for the least worst-corner loss with S11 at most -18 dB: halves
       of 0.815 nH, k 0.70, worst S11 -18.31 dB and worst loss 0.541 dB at
       ss_hot (``make tune``, model, and the same figures from the whole pad's
       netlist).
     - ``tap_capacitance`` printed unmet, and ``s11``, ``insertion_loss`` and
       ``function`` at every corner.
   * - M5
     - At 0.1 A/um\ :sup:`2` a 12 um met5 winding has a met4 underpass at
       0.148 A/um\ :sup:`2`, and a 7 um met4 and met5 stack is itself over the
       rule.
     - fails
     - The generator holds the winding, each underpass, the arm beside it, the
       tap lead and every cut array to the rule, and rejects a geometry that
       breaks it anywhere, naming the piece and the parameter.
     - ``tests/test_coil_geometry.py`` (a rejection for each piece) and the
       landing report of ``make coil``.
   * - D2
     - The spiral that draws the retuned coil reaches Q 4.16 by the generator's
       estimate, not 8, and the model's loss with it is 0.958 dB at ss_hot.
     - risk
     - None within the binding rows, which use the specification's Q 8. The
       loss and S11 with the drawn Q are printed at every corner, and the
       datasheet states them. Other couplings give the same drawn loss (failure
       note "Drawn spiral reaches Q 4.2, not 8").
     - ``loss_drawn_coil`` and ``s11_drawn_coil`` in the model bench at every
       corner, and ``design/tune_tcoil.py --drawn-table``.
   * - D3
     - Held to the kit's average-current cut rating, the strike needs 603 via4
       at every landing, and the planned spiral can't be drawn.
     - fails
     - Each cut is held to the strike's 0.1 A/um\ :sup:`2` over its own area,
       as the metal is (failure note "Planned spiral undrawable under the
       kit's cut rating").
     - ``tests/test_coil_geometry.py`` (the cut rating, and the via-array
       rejection with the average rating in place).
   * - D4
     - The coil's tap lead puts 38 to 46 fF on CT, which the lumped coil did
       not carry. With it, the coil tuned for the schematic's tap reaches
       -16.47 dB at ss_hot.
     - fails
     - ``ip/tcoil.sp`` carries ``c_lead`` from the generator, the model reads
       it, and the coil is retuned with it.
     - ``s11`` at every corner on the extracted core, and the model bench.
   * - D5
     - The rf bench's noise figure took the source at the circuit's
       temperature, 0.16 dB low at ss_hot.
     - risk
     - ``benches/noise_figure.py`` refers the added noise to a 290 K source.
     - ``tests/test_noise_figure.py`` (580 K and 145 K cases), and ``rf``
       beside the model's ``nf_model_db`` at every corner.
   * - D6
     - The silicon under the drawn winding, at its worst resistivity between 1
       and 20 ohm cm, draws about 2 mS at 2.45 GHz and takes the pad's worst
       loss with the drawn coil from about 0.83 to 1.21 dB.
     - fails
     - The coil is drawn over a patterned ground shield of poly strips with
       its own VSS pin, chosen because the pad's loss with it is lower for
       every solved spiral once its capacitance is counted (failure note
       "Silicon under the winding cost 0.37 dB").
     - The search's record in the coil guide (both grounds for each solved
       spiral). ``make coil-drc`` and ``make coil-connect`` on the shielded
       spiral, and ``tests/test_coil_substrate.py``.
   * - C1
     - The tap lead carries the whole strike, and no strike figure counts it.
       Between the coil's tap and the core's CT lie the generator's tap branch
       and the top cell's lead, about 0.42 ohm at -40 C, which takes the
       coil's tap to 4.58 V at +1.5 A and -3.09 V at -1.5 A.
     - fails
     - The tap lead gets a budget of 0.3 ohm on the core path's footing and is
       solved apart from the winding (``make coil`` prints its R, L and C). The
       search draws each spiral with the narrowest lead within the budget, and
       ``make coil`` fails beyond it; the drawn lead is 34.6 um and 0.300 ohm.
       ``ip/tcoil.sp`` carries the same R-L branch and capacitance as
       ``ip/tcoil_drawn.sp``. ``make coil`` writes the lead's strike resistance
       to ``build/coil/tcoil_paths.sp``, and ``esd_pos`` and ``esd_neg`` add
       its drop to the core path's, so ``ct_peak`` and ``ct_min`` are the
       coil's tap. The stretch from the coil's CT pin into the top cell's
       strap is counted with the whole pad's drawing, and the strike benches
       read ``build/gds/daupad_paths.sp`` from ``make pad`` in place of the
       core's and the coil's path files.
     - ``ct_peak`` and ``ct_min`` at every corner in ``signoff run
       signoff/daupad.toml`` (``core_ohm``, ``lead_ohm`` and ``path_ohm``
       printed), ``tests/test_esd_bench.py`` (both parts of the drop), and the
       test that holds the lumped coil's lead to the drawn one's within 1%.
   * - C2
     - A tap lead inside the solved two-port puts its 0.34 ohm in both halves,
       and its inductance moves the halves 8.7% and k 19% from Greenhouse's sum
       at the landing, so every candidate fails the 2% check.
     - fails
     - The winding is solved with its CT port at the tap landing, and the lead
       is solved apart and written as its own R-L branch in
       ``ip/tcoil_drawn.sp``.
     - ``tests/test_coil_filaments.py`` (the solve's DC limit against
       Greenhouse's sum within 2%, and the lead solved apart against its hand
       figure). The rebuilt check on ``ip/tcoil_drawn.sp``.
   * - C3
     - Solving inside the tuner's sweep would take about 190,000 solves a
       round, days of CPU.
     - fails
     - ``make coil-search`` runs outside CI, ranks the drawable spirals on DC
       resistance with their ground and winding capacitances, solves only the
       best few, stops before 2,000 solves, and writes ``coil/tcoil.toml`` and
       the table ``coil/q_table.csv``: at each point of the grid, the solved Q,
       capacitances and tap lead of the spiral with the least worst-corner pad
       loss. The tuner reads the table (``coil.qtable``), scaled to the drawn
       spiral's own solve, and never solves. ``make coil`` in CI solves the
       chosen spiral alone.
     - The search's printed solve count (87 in its last run, 5 min 59 s with
       JOBS=6). ``tests/test_search_coil.py`` (the solve limit, the worst
       corner, the least-loss choice and the table's loads),
       ``tests/test_coil_qtable.py`` and ``tests/test_tune_tcoil.py`` (the
       anchored table and the choice with both coils held to the aim). CI's
       time in ``make coil``.
   * - C4
     - In a met3, met4 and met5 winding the tap lead on met3 merges with every
       turn it passes, and nothing that checks the coil sees it.
     - fails
     - The winding gives up its met3 wherever the transition metal runs under
       it and rejoins it through via3 arrays sized for met3's share of the
       strike. ``coil/connect.py`` reads the coil cell's GDS net by net with
       the tap landing opened and requires CT to stand alone.
     - ``make coil-connect`` in CI on the chosen spiral, and
       ``tests/test_coil_connect.py``, which applies
       ``tests/faults/coil_lead_merge.patch`` to a copy of the generator and
       sees the check fail.
   * - C5
     - One Q floor can't serve every L and k: at ss_hot the model's loss goes
       as 0.090 + 3.61/Q dB at k 0.70 and 0.097 + 4.57/Q at k 0.50.
     - fails
     - The budget is the pad's loss with the drawn coil (aim 0.65 dB), and the
       coil is retuned for the drawn coil's loss with the Q and capacitances of
       the table's spirals. The retune holds the drawn coil's S11 to -15.6 dB
       at ss_hot, but its loss stays at 0.869 dB there: the spirals that the
       table holds reach a Q of 4.5 to 7.3 with their leads held to 0.3 ohm and
       carry 0.6 to 0.9 pF of ground and tap-lead capacitance. The rows
       ``insertion_loss_drawn`` and ``model_loss_worst_drawn_db`` are held out
       of reach after three recorded attempts (failure notes "Drawn coil's
       loss, attempt 1 of 3" to "3 of 3").
     - ``rf_drawn``'s rows ``insertion_loss_drawn`` and ``s11_drawn`` and the
       model's ``model_loss_worst_drawn_db`` at every corner in ``signoff run
       signoff/daupad.toml``.
   * - C6
     - A kohm slip on the drawn ladder's parallel branch lowers the loss, so a
       fault planted there would go uncaught.
     - risk
     - The fault is planted on the series resistor
       (``tests/faults/drawn_ladder_kohm.patch``: a k after each half's R0 in
       the netlist writer). Its build reruns ``make coil`` and copies the
       netlist over ``ip/tcoil_drawn.sp``. The drawn loss row fails at ss_hot
       without the fault, so it can't count a catch, and the entry on it stands
       in ``signoff/pending``. A second entry names ``s11_drawn``, which the
       slip takes to -0.79 dB at tt.
     - ``fault_drawn_ladder`` on ``spec:s11_drawn`` in the faults check. The
       patched copy was run once before the entries were committed: loss
       12.1 dB at tt and 10.8 dB at ss_hot, S11 -0.79 and -0.75 dB
       (``signoff sim signoff/daupad.toml rf_drawn``).
   * - D7
     - The documents left out the leads' resistance, the supply ramp, VDD's
       decoupling and the coil netlists' shared .param names.
     - risk
     - Stated as conditions of use.
     - No test: the datasheet's Conditions and Open items, and the README's
       Blocks.
   * - W1
     - The bridge column is the only way into the core that crosses no rail, and
       from there a tap lead to the CT strap's centre runs 36 um along the 4.2 um
       strap, about 0.26 ohm from one end, which takes the coil's tap past 4.5 V.
     - fails
     - The tap lead enters the bridge column on met3, met4 and met5 and lands on a
       met5 sheet over the diode block's CT plates and strap, stitched into the
       plates by via4. The sheet crosses the far rail lanes only beside the
       strap, because over each pair of lanes it puts about 8 fF more on CT. The path report drops the core's
       "CT strap from its centre" and counts the sheet in its place, and the strike
       benches read the whole pad's paths from ``build/gds/daupad_paths.sp``.
     - ``ct_peak`` and ``ct_min`` at every corner in ``signoff run
       signoff/daupad.toml``, the path report of ``make pad``, and
       ``tests/test_esd_bench.py``.
   * - W2
     - Lead boxes stitched with their own cut arrays overlapped each other, the
       coil's ports and the core's VSS plate, and the first drawing failed the
       KLayout deck with 3593 via3 and via4 errors.
     - fails
     - Boxes of one lead abut, each array keeps half a spacing more than its
       enclosure from the box edge, and the last micron into the coil and the core
       carries no cuts (failure note "Lead cuts over other arrays in the whole
       pad").
     - ``make pad-drc`` in CI (the kit's KLayout deck and Magic's full rules, 0
       violations), and ``tests/test_pad_drc.py``.
   * - W3
     - PAD and RFO at met5's spacing coupled by 16.1 fF, in parallel with the
       bridge, and RFO left the cell at the die edge beside the bond pad.
     - risk
     - The bond pad sits left of the coil, RFO leaves at the cell's foot under its
       riser, and the two leads run 4 um apart and cross once. The stretches that
       reach the bridge alone keep the bridge straps' 3 um (failure note "PAD and
       RFO side by side").
     - ``cpad_rfo`` and ``cside_pad_rfo`` in ``daupad_bond``, held to the drawing
       by ``tests/test_pad_loads.py``, and the RF rows at every corner.
   * - W4
     - signoff can't compare the top cell, because PAD, CT and RFO are one net
       through the coil, so two swapped leads would pass every signoff check.
     - risk
     - ``layout/pad_connect.py`` reads the GDS with the coil cell left out and
       requires each lead to reach its own pin of the core and no other. The top
       cell stands in ``signoff/pending`` as a tool row.
     - ``make pad-connect`` in CI, and ``tests/test_pad_connect.py``, which applies
       ``tests/faults/pad_lead_swap.patch`` to a copy and sees the check fail.
   * - W5
     - Magic exits 0 when the GDS is missing (it opens an empty cell) and when its
       script stops partway, so a DRC run could pass on nothing.
     - risk
     - ``layout/pad_drc.py`` requires the cell to come from the file and reads a
       style line, a total, rule lines whose counts add up to it, and an end
       marker.
     - ``tests/test_pad_drc.py`` (missing file, no daupad cell, four garbled
       outputs).
   * - P1
     - An N winding turned by half a turn keeps P's sense of circulation, so the
       windings oppose for differential current (L_d 0.266 nH, k_d -0.34, S11
       -8.5 to -9.9 dB), and the 1% agreement, the connectivity check and the
       positive-definite check all pass.
     - fails
     - N is P mirrored about the axis perpendicular to P's own, and the turned
       orientation exists only for the tests. Every solved candidate must show
       M_P1N1 < 0, M_P1N2 < 0 and L_d > L_P1 > L_c before the search takes it,
       a check on the solve and not in the netlist writer.
     - ``tests/test_pair_geometry.py`` and ``tests/test_pair_solve.py`` on a small
       pair in both orientations (Greenhouse's sums and the filament solve), and
       the sign check in every ``make pair-coil`` solve.
   * - P2
     - A plain interleave reaches k_d of only 0.47 to 0.56 at L_d 0.815 nH, below
       what the lumped coil's coupling asks.
     - fails
     - The crossover pattern is a parameter of the transformer, and the search
       enumerates patterns whose crossovers jump one, two or three rings and
       prints the k_d range it can draw before it fixes its targets. A pattern
       that jumps rings needs braided crossings, which the generator does not
       draw yet (``tpair_braids`` in ``signoff/pending``), so the plain
       interleave reaches k_d 0.496 to 0.568 at L_d within 5% of the lumped
       coil's half, and the search retunes L_d with the core's bridge fixed: it
       chose 1.174 nH at k_d 0.599.
     - ``make pair-search``'s printed k_d range and choice (coil guide, section
       on the transformer), and the pair's reported differential rows at every
       corner.
   * - P3
     - With N's ends swapped the differential loss fails only at some corners,
       while the differential S11 is -8.5 to -9.9 dB at every corner.
     - risk
     - The fault's entry names the drawn differential S11 row, and its patched
       copy is run at tt and ss_hot before it is committed.
     - Not built: ``pair_fault`` in ``signoff/pending``.
   * - P4
     - Q 8 on each half's own inductance gives the differential coil Q 12.9 and
       flatters the lumped pair's loss by 0.12 to 0.17 dB.
     - risk
     - Each half of ``ip/tpair.sp`` carries 2 pi f L_d / 8 with aluminium's
       temperature coefficient, so the differential coil has Q 8.
     - ``tests/test_pair_netlist.py`` (the lumped resistance held to L_d), and
       ``read_pair``, which refuses a file whose resistance is not Q 8 on L_d.
   * - P5
     - signoff renames a probe only into a cell instantiated in the deck, so a
       ramp with both cores inside daupad_pair can't read the clamp gates.
     - risk
     - A bench that probes or drives inside a core places the transformer, the
       bond pads and both cores at deck level.
     - Not built: ``pair_benches`` in ``signoff/pending``.
   * - P6
     - The pair's model can't read runs that another configuration makes, so its
       rows fail in a fresh clone or read another corner's runs.
     - risk
     - The pair's model bench makes its own runs of the core and the far port
       through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` at its corner.
     - Not built: ``pair_model`` in ``signoff/pending``.

Checked and not a fault
-----------------------

- The T-coil equations, the timer's spread (RC 0.51 to 0.95 us) and the CPU
  time of a whole run were recomputed and hold.
- An analog configuration of the drawn core with limits of its own passes the
  lock check beside the locked limits.
- From the layout review: a timer capacitor a tenth of its size releases the clamp
  inside the pulse (on the extracted core the tap then reaches 5.51 V at tt, and
  ``fault_timer_cap`` is caught by ``ct_peak``), both MIMs and the res_high_po legs
  meet their drawing rules, and probes outside the core are untouched by
  extraction.
