Ramp crossover read at the gate's peak
======================================

The first ``ramp`` bench printed as its crossover the supply at which the clamp
gate stops following VDD and starts to fall. That read 0.58 V at tt
(``signoff sim signoff/daupad.toml ramp --corner tt``, schematic), above the 0.43 V
at which the clamp, gate at VDD, draws 0.5 mA at ff_hot (``design/size_clamp.py``,
schematic). By that figure the ramp budget was missed, while the clamp's peak
current stayed near 2 uA.

Cause
-----

The gate never comes near VDD. It rises to only 0.17 V at tt and 0.12 V at ff_hot
before the chain pulls it down, so the supply at the gate's peak says nothing about
the clamp conducting. The budget compares against the clamp with its gate at VDD.

Fix
---

``crossover_v`` is now the supply above which the chain holds the gate below half
supply, and 0 V where the gate never rises above half supply. It reads 0 V at tt,
ss_hot and ff_hot, below the 0.43 V and 0.50 V of the 0.5 mA points. The bench
prints the gate's peak and the supply at that peak beside it
(``gate_peak_v``, ``vdd_at_gate_peak_v``).
