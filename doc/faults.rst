Planted faults
==============

Each fault is a patch in ``tests/faults/`` that ``signoff run`` applies to a copy of
the project, rebuilds where the patch touches the layout, and runs against the
check named. A fault passes when that check fails on the copy and passes on the
project.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Configuration and check
   * - ``fault_coil_resistance``
     - the coil's series resistance written as 2 pi f L Q instead of 2 pi f L / Q
       in ``ip/tcoil.sp``
     - ``signoff/daupad.toml``, ``spec:insertion_loss``
   * - ``fault_coil_resistance_model``
     - the same patch
     - ``signoff/daupad.toml``, ``spec:model_loss_worst_db``, the model's own
       worst loss from -40 to 125 C
   * - ``fault_timer_cap``
     - the timer MIM at a tenth of its area (9.49 um square) in
       ``ip/rc_clamp.sp`` and ``layout/core.py`` together, the core rebuilt
     - ``signoff/daupad.toml``, ``spec:ct_peak``
   * - ``fault_bridge_plate``
     - the bridge MIM's top plate drawn on PAD in ``layout/core.py`` alone, the
       core rebuilt
     - ``signoff/daupad_core.toml``, ``lvs``
   * - ``fault_drawn_ladder``
     - each half's series resistance of the drawn ladder written in kohm where ohm
       was meant, in the netlist writer ``coil/netlist.py``; ``make coil`` rerun and
       its netlist copied over ``ip/tcoil_drawn.sp``
     - ``signoff/daupad.toml``, ``spec:s11_drawn``
   * - ``fault_drawn_ladder_loss``
     - the same patch
     - ``signoff/daupad.toml``, ``spec:insertion_loss_drawn``, held out of reach in
       ``signoff/pending`` with its row, which fails at ss_hot without the fault

Before each patch was committed, a patched copy was run once:

.. list-table::
   :header-rows: 1

   * - Fault
     - Command on the patched copy
     - Result
   * - ``fault_coil_resistance``
     - ``signoff sim signoff/daupad.toml rf --corner tt --schematic`` (before the
       core was drawn), and ``signoff sim signoff/daupad.toml rf --corner tt``
       on the retuned coil and the extracted core
     - insertion loss 17.43 dB, then 16.12 dB, against 0.8 dB
   * - ``fault_coil_resistance_model``
     - ``signoff sim signoff/daupad.toml model --corner tt`` on the retuned
       coil and the extracted core
     - the model's worst loss 21.13 dB (at 125 C) against 0.8 dB, while the
       model still agrees with the netlist (the patch reaches both through
       ``r_half``'s own expression)
   * - ``fault_timer_cap``
     - ``build/venv/bin/python layout/core.py``, then
       ``signoff run signoff/daupad_core.toml --only lvs`` and
       ``signoff sim signoff/daupad.toml esd_pos --corner tt``
     - LVS matches, tap peak 5.51 V on the extracted core against 4.5 V
   * - ``fault_bridge_plate``
     - ``build/venv/bin/python layout/core.py``, then
       ``signoff run signoff/daupad_core.toml --only lvs``
     - LVS fails: PAD has the MIM's top plate and RFO its bottom plate
   * - ``fault_drawn_ladder``
     - ``make coil``, the netlist copied over ``ip/tcoil_drawn.sp``, then
       ``signoff sim signoff/daupad.toml rf_drawn`` at tt and ss_hot
     - S11 with the drawn coil -0.79 and -0.75 dB against -12 dB, loss 12.1 and
       10.8 dB against 0.8 dB

In ``signoff run signoff/daupad.toml`` the faults check catches four faults on the
extracted core and leaves ``fault_drawn_ladder_loss`` open, because its row fails
without it, and in ``signoff run signoff/daupad_core.toml`` it catches
the bridge fault.
