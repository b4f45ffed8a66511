* pad and far port powering up

* every supply ramps with VDD over 10 us, then holds
Vdd vdd 0 pwl(0 0 10u {vdd})
Vcm vcm 0 pwl(0 0 10u {vdd/2})
Vlna vlna 0 pwl(0 0 10u {vdd/2})
Vbias vbias 0 pwl(0 0 10u {vbias_lna})

* idle 50 ohm source
Rsrc vcm pad 50

* pad built from its parts, so a probe inside the extracted core keeps its name
xcoil pad ct rfo tcoil
xcore pad ct rfo vdd 0 daupad_core
xbond pad ct rfo vdd 0 daupad_bond
xport rfo vcm vlna vbias 0 lna_port
