# daupad

daupad is an ESD-protected RF input pad for a 2.45 GHz receiver on SKY130. The
bond pad feeds a centre-tapped T-coil whose tap carries dual-diode protection
(gate-grounded nfet_01v8 and gate-to-VDD pfet_01v8 fingers, conducting through
their drain junctions), and whose far end feeds the LNA. The coil and a
cap_mim_m3_1 bridge turn the diodes' capacitance into part of a 50 ohm match
from 2.3 to 2.5 GHz. An RC-triggered rail clamp returns positive strikes from
VDD to VSS. Every block is hand-written SPICE on the kit's devices, except the
lumped coil and the estimated wire loads.

```
   50 ohm             PAD        L1   CT   L2        RFO
  source ---+-- bond pad --+---^^^^--+--^^^^---+------+---||--- LNA input device
            |   (70 fF)    |    k    |         |      |   (AC-coupled, own VLNA and VBIAS)
            |              +-----||--+---------+    50 ohm res_high_po to VCM
            |             bridge MIM |
            |                  pfet diode to VDD, nfet diode to VSS (esd_dual)
            |                        |
            |                VDD ----+---- rc_clamp ---- VSS
```

## Ports

| port | use |
|---|---|
| PAD | bond pad, driven by the 50 ohm antenna port at VCM = VDD/2 |
| RFO | far port, to the LNA input and the 50 ohm termination |
| VDD | 1.62 to 1.98 V supply, also the positive strike's return through the clamp |
| VSS | ground |

## Blocks

| block | file | contents |
|---|---|---|
| tcoil | ip/tcoil.sp | lumped coil, two 0.954 nH halves with k = 0.564, Q 8 at 2.45 GHz with aluminium's temperature coefficient, winding and substrate capacitance |
| esd_dual | ip/esd_dual.sp | 515 pfet fingers of 2/0.25 um and 167 nfet fingers of 1/0.15 um, one finger an instance (written by design/esd_netlist.py) |
| rc_clamp | ip/rc_clamp.sp | 394 kohm res_high_po and 1.8 pF cap_mim_m3_1 timer, three inverters, 3000 um nfet_01v8 clamp |
| daupad_core | ip/daupad_core.sp | esd_dual, rc_clamp and the 7.5 x 7.5 um bridge MIM |
| daupad | ip/daupad.sp | tcoil, daupad_core, bond pad and lead-in capacitance |
| lna_port | benches/lna_port.sp | bench fixture: 50 ohm of res_high_po to VCM and an 80/0.25 um nfet_01v8 at gm/ID 12 and 1 mA |

The sizes come from the scripts in design/, which read the gm/ID tables that
design/gmid.py writes to build/gmid/ and print the sizes that the SPICE files
carry (`make sizes`).

## Results at typical

Each figure is from the schematic, at the tt corner (1.8 V, 27 C), in the run
`signoff run signoff/daupad.toml`, from the bench named. The leakage row is stated
at ff_hot (1.98 V, 125 C) and is given there.

| figure | bench | value | limit |
|---|---|---|---|
| worst S11, 2.3 to 2.5 GHz | rf | -35.6 dB | -12 dB |
| insertion loss at 2.45 GHz | rf | 0.42 dB | 0.8 dB |
| loss of a 0 dBm tone, transient | tone | 0.42 dB | 0.8 dB |
| noise figure of the pad alone, .noise estimate | rf | 0.39 dB | reported |
| tap peak at +1.5 A, with 0.15 V of metal drop added | esd_pos | 3.43 V | 4.5 V |
| pad peak at +1.5 A | esd_pos | 6.70 V | reported |
| tap minimum at -1.5 A, with 0.15 V of metal drop added | esd_neg | -2.06 V | -3.0 V |
| supply current during a 10 us ramp to 1.98 V, peak | ramp | 0.0019 mA | 1 mA |
| pad leakage at half supply (ff_hot) | leak | 0.0034 uA | 1 uA |
| supply current, idle | idd | 0.0040 uA | 2 uA |

The strike figures are BSIM estimates of high-current behaviour. Until the core
is drawn, the strike benches add the budgeted 0.1 ohm of core metal times the
peak pad current to the tap's extremes. The design is at the schematic stage: the
drawn core, the model, the coil generator and the planted faults are listed in
`signoff/pending`.

## Setting up and testing

```
make          # venv, gm/ID tables, every bench at tt with a results table
make test     # pytest, then signoff run on each configuration in signoff/
```

`make` needs ngspice, the SKY130 kit under `$PDK_ROOT` and the `signoff` command,
a sign-off tool that the project needs but does not contain. `signoff run`
prints a verdict on its last line. Only `SIGNOFF PASS` is signed off. Until
every part is built and every row met, the verdict is `SIGNOFF OPEN`, and the
open items are printed from `signoff/pending`.

Design notes are in doc/: the review table in doc/design_review.rst and a note
for each design failure in doc/failures/.
