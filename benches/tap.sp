* tap: capacitance of the core's centre tap
.include ip/daupad_core.sp
.include ip/esd_dual.sp
.include ip/rc_clamp.sp

* rails up, tap and RF pins at half supply
xcore pad ct rfo vdd 0 daupad_core
Vdd vdd 0 {vdd}
Vct ct 0 dc {vdd/2} ac 1
Vpad pad 0 {vdd/2}
Vrfo rfo 0 {vdd/2}

.control
set num_threads=1
op
ac lin 1 2.45g 2.45g
let tap_cap = abs(imag(i(vct)))/(2*pi*2.45e9)*1e15
echo "tap_cap_ff = $&tap_cap"
.endc
.end
