* tone: 0 dBm at 2.45 GHz through the powered pad
.include benches/pad.sp
.include ip/esd_dual.sp
.include ip/rc_clamp.sp
.include benches/powered.sp

* pad with the lumped coil
xdut pad rfo vdd 0 daupad

* 0 dBm available from 50 ohm: amplitude sqrt(8 x 50 ohm x 1 mW)
.param amplitude = {sqrt(8*50*1e-3)}
.param f0 = 2.45e9
Vsrc src vcm dc 0 sin(0 {amplitude} {f0} 0 0)
Rsrc src pad 50

.control
set num_threads=1
save v(pad) v(rfo) v(vcmport) i(vload) i(vdd)

* 60 cycles, the last 20 measured
tran 2p 24.49n 0 4p
let delivered = (v(rfo) - v(vcmport))*i(vload)
meas tran power_avg avg delivered from=16.327n to=24.49n
meas tran pad_swing pp v(pad) from=16.327n to=24.49n
let loss = 10*log10(1e-3/power_avg)
echo "loss_db = $&loss"
echo "pad_swing_v = $&pad_swing"
.endc
.end
