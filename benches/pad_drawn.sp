* daupad_drawn levels above the leaf cells
.include ip/daupad_drawn.sp
.include ip/daupad.sp
.include ip/daupad_core.sp
.include ip/tcoil_drawn.sp
.include benches/lna_port.sp
