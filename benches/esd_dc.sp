* esd_dual DC drop at +1.5 A and -1.5 A
* esd_dual carries 515 pfet and 167 nfet diode instances, one finger each.
.include ip/esd_dual.sp

* cell with both rails held at 0 V
xesd CT VDD VSS esd_dual
Vdd VDD 0 0
Vss VSS 0 0
Itap 0 CT dc 1.5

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
