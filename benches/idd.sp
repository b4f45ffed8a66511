* idd: supply current of the idle pad
.include benches/pad.sp
.include ip/esd_dual.sp
.include ip/rc_clamp.sp
.include benches/powerup.sp

.control
set num_threads=1
save i(vdd) i(vlna)

* settled current read from 30 to 40 us
tran 20n 40u 0 50n
let supply = -i(vdd)
let fixture = -i(vlna)
meas tran ip_avg avg supply from=30u to=40u
meas tran fixture_avg avg fixture from=30u to=40u
let idd = ip_avg*1e6
let lna = fixture_avg*1e3
echo "idd_ua = $&idd"
echo "lna_supply_ma = $&lna"
.endc
.end
