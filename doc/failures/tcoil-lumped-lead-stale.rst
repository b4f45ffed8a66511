Lumped coil's tap lead behind the drawn one
===========================================

The lumped coil in ip/tcoil.sp carried the tap lead as 37.8 fF on CT, the capacitance
of the 17.76 um lead on the first spiral, and had no resistance or inductance for it.
The chosen spiral's lead is 33.96 um of met3, 0.193 ohm and 57.2 pH at 2.45 GHz and
209.6 fF on CT (``make coil``, filament solve). The strike benches also measured the
core's CT, which lies behind the lead, so the coil's tap was 0.46 V further out than
``ct_peak_v`` and ``ct_min_v`` said.

Cause
-----

The lead was widened to hold its strike resistance to 0.3 ohm after the lumped coil was
last tuned, and only the drawn netlist was written again.

Fix
---

ip/tcoil.sp carries the drawn lead's R-L branch from the winding's tap to CT, with
``lead_r``, ``lead_l`` and ``c_lead`` taken from ip/tcoil_drawn.sp, and a test holds
the two files within 1% of each other. The strike benches add the lead's 0.300 ohm to
the core path's. With the whole lead in place the lumped coil's worst S11 went
from -18.31 to -15.63 dB and its loss from 0.541 to 0.643 dB at ss_hot (``signoff sim
signoff/daupad.toml rf --corner ss_hot``, extracted core), inside the specification's
limits but short of the -18 dB aim until the coil is retuned with the lead in place.
The retune that followed took the winding and ground capacitances from the drawn spiral
too, and holds the lumped coil at -15.53 dB and 0.736 dB at ss_hot on the spiral now
drawn (``signoff sim signoff/daupad.toml rf --corner ss_hot``).
