* resistive pad for the strike benches
* PAD reaches CT through 1 ohm and CT reaches VSS through 9 ohm, so the
* tap sits at 9 ohm times the pad current.
.subckt daupad PAD RFO VDD VSS
Rcoil PAD CT 1
Rtap CT VSS 9
Rfar CT RFO 1
Rrail VDD VSS 1k
.ends daupad

* The LNA gate sits at half of RFO.
.subckt lna_port RFO VCM VLNA VBIAS VSS
Rload RFO VCM 1meg
Rcouple RFO GATE 100k
Rgate GATE VSS 100k
Rdevice VLNA VSS 1meg
Rbias VBIAS VSS 1meg
.ends lna_port
