* daupad levels above the leaf cells
.include ip/daupad.sp
.include ip/daupad_core.sp
.include ip/tcoil.sp
.include benches/lna_port.sp
