* rf_drawn: reflection, loss and noise of the pad with the drawn coil
.include benches/pad_drawn.sp
.include ip/esd_dual.sp
.include ip/rc_clamp.sp
.include benches/powered.sp

* pad with the drawn coil's solved netlist
xdut pad rfo vdd 0 daupad_drawn

.include benches/rf_analyses.sp
.end
