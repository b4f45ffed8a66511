* supplies and far port of the powered pad

* supplies, with the LNA drain at half supply as in its gm/ID table
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vlna vlna 0 {vdd/2}
Vbias vbias 0 {vbias_lna}

* far port, the load's current read at its VCM end
xport rfo vcmport vlna vbias 0 lna_port
Vload vcmport vcm 0
