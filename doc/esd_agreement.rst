Diode drops, schematic against extracted core
=============================================

The high-current estimate of the diodes depends on how many instances carry the
pulse and on each drain's junction geometry, so the drawn core must give the same
drops as the schematic. ``esd_dc`` forces CT of a deck-level ``daupad_core`` with
both rails at 0 V and prints each diode's drop. Both runs are at tt (1.8 V, 27 C).

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted core
     - Extracted over schematic
   * - ``pdiode_drop_v`` at +1.5 A
     - 1.42812 V
     - 1.42812 V
     - 1.000
   * - ``ndiode_drop_v`` at -1.5 A
     - 1.93143 V
     - 1.93143 V
     - 1.000

The figures were made by these commands, run from the project's root::

   signoff sim signoff/daupad.toml esd_dc --corner tt --schematic
   signoff sim signoff/daupad.toml esd_dc --corner tt

The two agree well inside the design's aim of 10%. Magic extracts 515 pfet and 167
nfet instances, one a finger, each drain with ad = w x 0.29 um and pd = 2 (w + 0.29)
um exactly as the schematic states them. The extraction is capacitance only, so
the DC drops cannot differ by wiring. Magic gives each finger half of the source
strip that two fingers share (as = 0.29 um\ :sup:`2` for the pfet, against 0.58 in
the schematic), but the source is tied to the body and its junction carries no
current. The metal and contact resistance of the drawn path is added by the strike
benches from the path report of ``layout/core.py``, and is not part of these drops.

``signoff run signoff/daupad.toml`` repeats ``esd_dc`` on the extracted core at
every corner and holds ``pdiode_drop`` to 1.5 V and ``ndiode_drop`` to 2.0 V.
