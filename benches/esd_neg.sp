* esd_neg: -1.5 A, 100 ns strike into the unpowered pad
.param polarity = -1
.include build/gds/daupad_paths.sp
.param rpath_core = {rpath_neg}
.include benches/pad.sp
.include ip/esd_dual.sp
.include ip/rc_clamp.sp
.include benches/esd_pulse.sp
.end
