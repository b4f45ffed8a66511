* strike into the unpowered pad
* The chip is unpowered: VDD is left floating, so the clamp is reached only
* through the pfet diode, and the fixture's VCM, VLNA and VBIAS sit on VSS.

* drive level, moved by the loop below until the pad takes 1.5 A
.param vcharge = 80
.csparam polarity = {polarity}
.csparam rpath_core = {rpath_core}
.csparam rpath_lead = {rpath_lead}

* 50 ohm pulse source, 2 ns edges, 100 ns at half height
Vsrc src 0 dc 0 pulse(0 {polarity*vcharge} 1n 2n 2n 98n 1)
Rsrc src zap 50
Vmeter zap pad 0

* pad and far-port fixture, each fixture pin on VSS through its own meter
xdut pad rfo vdd 0 daupad
xport rfo fixcm fixlna fixbias 0 lna_port
Vfixcm fixcm 0 0
Vfixlna fixlna 0 0
Vfixbias fixbias 0 0

.control
set num_threads=1

* raise the charge voltage until the flat top carries at least 1.5 A: the
* first step assumes the source's 50 ohm alone, later ones the secant
let target = 1.52
let slope = 50
set drive = 80
set last_drive = 80
set last_current = 0
repeat 5
  alterparam vcharge = $drive
  reset

  * reset drops the save list, so it is given again on every pass
  save v(pad) v(xdut.ct) v(vdd) v(rfo) v(xport.gate) i(vmeter) i(vfixcm) i(vfixlna)
  tran 0.1n 150n 0 0.2n
  let current = polarity*i(vmeter)
  meas tran flat_min min current from=5n to=100n
  if flat_min ge 1.5
    break
  end
  if $last_current gt 0
    let slope = ($drive - $last_drive)/(flat_min - $last_current)
  end
  let next = $drive + (target - flat_min)*slope
  set last_drive = $drive
  set last_current = "$&flat_min"
  set drive = "$&next"
end

* write the final pass's waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata esd_wave.txt v(xdut.ct) v(pad) v(rfo) v(xport.gate) i(vmeter)

echo "pulse_current_a = $&flat_min"
echo "charge_v = $drive"

* tap and pad extremes
meas tran ct_max max v(xdut.ct)
meas tran ct_low min v(xdut.ct)
meas tran pad_max max v(pad)
meas tran pad_low min v(pad)
meas tran rail_max max v(vdd)
meas tran peak_current max current

* The extracted core holds no resistance, and the coil's tap lead, the pad's tap lead
* and the CT sheet lie between the coil's tap and the core. Both paths' drops on the
* high-resistance footing are added to the core's CT, so the figures stand for the
* coil's tap, which the LNA follows.
let path = rpath_core + rpath_lead
let drop = path*peak_current
let ct_peak = ct_max + drop
let ct_min = ct_low - drop
echo "ct_peak_v = $&ct_peak"
echo "ct_min_v = $&ct_min"
echo "pad_peak_v = $&pad_max"
echo "pad_min_v = $&pad_low"
echo "rail_peak_v = $&rail_max"
echo "metal_drop_v = $&drop"
echo "core_ohm = $&rpath_core"
echo "lead_ohm = $&rpath_lead"
echo "path_ohm = $&path"

* far port and LNA gate, source on VSS
meas tran rfo_max max v(rfo)
meas tran rfo_low min v(rfo)
meas tran gate_max max v(xport.gate)
meas tran gate_low min v(xport.gate)
echo "rfo_peak_v = $&rfo_max"
echo "rfo_min_v = $&rfo_low"
echo "lna_vgs_peak_v = $&gate_max"
echo "lna_vgs_min_v = $&gate_low"

* fixture's share of the strike
let fixture = abs(i(vfixcm)) + abs(i(vfixlna))
meas tran fixture_max max fixture
let fixture_ma = fixture_max*1e3
echo "fixture_peak_ma = $&fixture_ma"
.endc
