* esd_dc: diode drops of the core at +1.5 A and -1.5 A
* esd_dual carries 515 pfet and 167 nfet diode instances, one finger each.
.include ip/daupad_core.sp
.include ip/esd_dual.sp
.include ip/rc_clamp.sp

* core at deck level, rails and RF pins held at 0 V
xcore pad ct rfo vdd vss daupad_core
Vdd vdd 0 0
Vss vss 0 0
Vpad pad 0 0
Vrfo rfo 0 0
Itap 0 ct dc 1.5

.control
set num_threads=1

* force +1.5 A so that the pfet diode conducts
op
let pdiode_drop = v(ct) - v(vdd)
echo "pdiode_drop_v = $&pdiode_drop"

* force -1.5 A so that the nfet diode conducts
alter itap dc = -1.5
op
let ndiode_drop = v(vss) - v(ct)
echo "ndiode_drop_v = $&ndiode_drop"
.endc
.end
