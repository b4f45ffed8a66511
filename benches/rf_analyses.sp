* rf source and analyses

* 50 ohm source, referenced to VCM
Vsrc src vcm dc 0 ac 1
Rsrc src pad 50

.control
set num_threads=1

* noise at the far port, one point; runs first because save would hide its vectors
noise v(rfo, vcmport) vsrc lin 1 2.45g 2.45g 1
setplot noise1
set filetype=ascii
write noise.raw all

* LNA device's operating point
save v(pad) v(rfo) v(vcmport) i(vload) i(vlna) @m.xport.xlna.msky130_fd_pr__nfet_01v8[gm] @m.xport.xlna.msky130_fd_pr__nfet_01v8[id]
op
let lna_id = @m.xport.xlna.msky130_fd_pr__nfet_01v8[id]
let lna_gm = @m.xport.xlna.msky130_fd_pr__nfet_01v8[gm]
let lna_ma = lna_id*1e3
let lna_gm_id = lna_gm/lna_id
echo "lna_id_ma = $&lna_ma"
echo "lna_gm_id = $&lna_gm_id"

* reflection and loss over the band
ac lin 41 2.2g 2.6g
let gamma = 2*v(pad) - 1
let s11_db = db(gamma)
let vl = v(rfo) - v(vcmport)
let il = i(vload)
let delivered = 0.5*(real(vl)*real(il) + imag(vl)*imag(il))
let loss = 10*log10(1/(400*delivered))
meas ac worst_s11 max s11_db from=2.3g to=2.5g
meas ac loss_f0 find loss at=2.45g
echo "s11_max_db = $&worst_s11"
echo "il_db = $&loss_f0"

* write the band sweep for the datasheet
set wr_singlescale
set wr_vecnames
wrdata rf_band.txt s11_db loss

* widen the sweep for the datasheet's S11 picture. It runs after the figures
* are printed, so they still come from the band sweep alone.
ac lin 41 1.5g 3.5g
let gamma = 2*v(pad) - 1
let s11_db = db(gamma)
wrdata rf_wide.txt s11_db
.endc
