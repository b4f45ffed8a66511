Coil's tap lead over its resistance budget
==========================================

The coil generator drew the tap lead at the strike's least width, 17.76 um of met3, from
the landing on the innermost turn out to the CT pin. On the core path's footing (the
kit's high-resistance values, metal at 125 C) that lead is 0.564 ohm against its budget
of 0.3 ohm (0.339 ohm at DC and 27 C on the kit's typical values; ``make coil`` on the
three-metal 4 x 9 um spiral, 163.8 um outside, with the lead's resistance counted by
``coil.figures.lead_resistance``).

Cause
-----

The width was set by current density alone. The strike's rule bounds the lead's
cross-section, not its drop, and the lead runs most of the spiral's radius, so the
drop passed its share of the core path's budget.

Fix
---

``coil.search.lead_width`` gives the narrowest lead within 0.3 ohm, the search draws
every candidate with it and drops the three spirals whose lead can't fit, and
``make coil`` fails when the lead is over its budget. The chosen spiral's lead is
33.96 um and 0.300 ohm. A wider lead puts more capacitance on CT (209.6 fF at 33.96 um
against 101 fF at 17.76 um on the earlier spiral), and the pad's worst loss with the
drawn coil rose from 0.827 to 0.875 dB at ss_hot (``make coil-search``, model on the
extracted core at five corners; the second figure also ``signoff sim
signoff/daupad.toml model --corner ss_hot``). The retune on the drawn coil has to absorb
that capacitance.
