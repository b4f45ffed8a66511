* rf: reflection, loss and noise of the pad
.include benches/pad.sp
.include ip/esd_dual.sp
.include ip/rc_clamp.sp
.include benches/powered.sp

* pad with the lumped coil
xdut pad rfo vdd 0 daupad

.include benches/rf_analyses.sp
.end
