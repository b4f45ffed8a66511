* powered pad and far port

* supplies, with the LNA drain at half supply as in its gm/ID table
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vlna vlna 0 {vdd/2}
Vbias vbias 0 {vbias_lna}

* pad and far port, the load's current read at its VCM end
xdut pad rfo vdd 0 daupad
xport rfo vcmport vlna vbias 0 lna_port
Vload vcmport vcm 0
