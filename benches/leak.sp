* leak: pad current at half supply
.include benches/pad.sp
.include ip/esd_dual.sp
.include ip/rc_clamp.sp

* pad held at half supply, no far-port load
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpad pad 0 pwl(0 0 10u {vdd/2})
xdut pad rfo vdd 0 daupad

* a second tap at the same bias, its rails on meters, gives each diode's share
Vshare_ct share_ct 0 pwl(0 0 10u {vdd/2})
Vshare_vdd vdd share_vdd 0
Vshare_vss share_vss 0 0
xshare share_ct share_vdd share_vss esd_dual

.control
set num_threads=1
save i(vpad) i(vshare_vdd) i(vshare_vss)
tran 20n 40u 0 50n

* The two diodes leak in opposite directions, so the pad's figure is a magnitude.
let pad = -i(vpad)
meas tran pad_avg avg pad from=30u to=40u
meas tran nfet_avg avg i(vshare_vss) from=30u to=40u
meas tran pfet_avg avg i(vshare_vdd) from=30u to=40u
let pad_ua = abs(pad_avg)*1e6
let into_pad = pad_avg*1e6
let nfet_ua = nfet_avg*1e6
let pfet_ua = pfet_avg*1e6
echo "pad_leak_ua = $&pad_ua"
echo "pad_current_ua = $&into_pad"
echo "nfet_share_ua = $&nfet_ua"
echo "pfet_share_ua = $&pfet_ua"
.endc
.end
