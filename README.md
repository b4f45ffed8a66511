# daupad

The datasheet is [doc/datasheet.rst](doc/datasheet.rst): pins, conditions, results at
every corner, the main curves, the coil and the protection.

daupad is an ESD-protected RF input pad for a 2.45 GHz receiver on SKY130. The
bond pad feeds a centre-tapped T-coil whose tap carries dual-diode protection
(gate-grounded nfet_01v8 and gate-to-VDD pfet_01v8 fingers, conducting through
their drain junctions), and whose far end feeds the LNA. The coil and a
cap_mim_m3_1 bridge turn the diodes' capacitance into part of a 50 ohm match
from 2.3 to 2.5 GHz. An RC-triggered rail clamp returns positive strikes from
VDD to VSS. The blocks are SPICE on the kit's devices, hand-written except
esd_dual, which a script writes from its sizes, and the core that holds the
diodes, the bridge and the clamp is drawn.

```
   50 ohm             PAD        L1   CT   L2        RFO
  source ---+-- bond pad --+---^^^^--+--^^^^---+------+---||--- LNA input device
            |   (84 fF)    |    k    |         |      |   (AC-coupled, own VLNA and VBIAS)
            |          +===|=========|=========|===+  50 ohm res_high_po to VCM
            |          |   +-----||--+---------+   |
            |          |  bridge MIM |             |
            |          |   pfet diode to VDD,      |
            |          |   nfet diode to VSS       |
            |          |             |             |
            |          |  VDD ------ rc_clamp --- VSS
            |          +=== daupad_core, drawn ====+
```

The core inside the double frame is drawn (`layout/core.py`) and every row is
judged on its extracted netlist. The coil stays SPICE. The whole pad is drawn as one
cell (`layout/pad.py`, `make pad`), and the bond pad's and leads' capacitances worked
out from that drawing are capacitors in ip/daupad.sp. Their series resistance is not
in it and adds loss (datasheet, Open items).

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
| tcoil | ip/tcoil.sp, coil/ | lumped coil, two 0.910 nH halves with k = 0.695, Q 8 at 2.45 GHz with aluminium's temperature coefficient, the drawn spiral's winding and ground capacitances, and its tap lead (0.193 ohm, 57.6 pH, 192 fF) |
| tcoil_drawn | ip/tcoil_drawn.sp, coil/ | the drawn spiral (4 turns of 9 um met3, met4 and met5, 172.1 um outside, over a poly ground shield, tap lead 34.6 um of met3) as solved by the coil generator: R-L ladder halves, coupling, winding capacitance, shield network and tap lead (written by `make coil`) |
| esd_dual | ip/esd_dual.sp | 515 pfet fingers of 2/0.25 um and 167 nfet fingers of 1/0.15 um, one finger an instance (written by design/esd_netlist.py) |
| rc_clamp | ip/rc_clamp.sp | 394 kohm res_high_po and 1.8 pF cap_mim_m3_1 timer, three inverters, 3000 um nfet_01v8 clamp |
| daupad_core | ip/daupad_core.sp, layout/core.py | esd_dual, rc_clamp and the 7.5 x 7.5 um bridge MIM, drawn, 196.7 x 120.0 um |
| daupad | ip/daupad.sp | tcoil, daupad_core, and the bond pad's and leads' capacitances from the drawn pad (daupad_bond) |
| daupad_drawn | ip/daupad_drawn.sp | daupad with tcoil_drawn in place of the lumped coil |
| tpair | ip/tpair.sp, coil/ | the symmetric transformer for the differential pad pair, lumped: the solved 4 x 4 inductance at 2.45 GHz, each half at Q 8 on the differential half inductance, its capacitances and both tap leads (written by `make pair-coil`) |
| tpair_drawn | ip/tpair_drawn.sp, coil/ | the same transformer as solved: four R-L ladder halves, six couplings, capacitances, shield network and tap leads (written by `make pair-coil`) |
| lna_port | benches/lna_port.sp | bench fixture: 50 ohm of res_high_po to VCM and an 80/0.25 um nfet_01v8 at gm/ID 12 and 1 mA |
| model | model/ | scikit-rf model of the pad over band and temperature, fed by runs of the extracted core and the far port at each corner |

Each coil netlist sets its values with global .param lines, and tcoil.sp,
tcoil_drawn.sp, tpair.sp and tpair_drawn.sp share names, so include only one coil
netlist in a deck.

The sizes come from the scripts in design/, which read the gm/ID tables that
design/gmid.py writes to build/gmid/ and print the sizes that the SPICE files
carry (`make sizes`). ip/esd_dual.sp and ip/tcoil_drawn.sp are generated, and
`signoff run` holds them equal to the copies that `make esd` and `make coil` write to
build/esd/ and build/coil/.

## Layout

![daupad](doc/pad.png)

The whole pad is one cell, `daupad`, 494.2 x 221.9 um (0.110 mm^2), drawn by
`layout/pad.py` (`make pad`). The bond pad (a 60 x 70 um opening in met5, as the kit's
bare bond pad) sits left of the coil at the die edge, the core lies right of the coil,
and three leads join them: PAD from the bond pad to the coil's outer end and the core's
bridge, RFO from the coil's far end to the bridge and out at the cell's bottom edge,
and the tap lead from the coil's CT pin onto a met5 sheet over the core's CT plates.
No core metal comes within 30 um of the coil's outer turn, and you must keep your own
metal as far from it. `make pad-drc` runs the kit's KLayout deck and Magic's full
rules on the cell, and `make pad-connect` shows that each lead reaches its own pin of
the core and no other. The bond pad's and leads' capacitances, worked out from the
drawing, are the capacitors of `daupad_bond` in ip/daupad.sp. doc/layout.rst gives
the placement, the leads, their loads and the strike path report.

![daupad_core](doc/layout.png)

The diode block sits between the bridge MIM at the pad side and the clamp, with
the pfet array above the CT strap and the nfet array below it. Tap stripes lie
between all finger rows. The core is clean in KLayout's deck and Magic's full rules
and matches its schematic in netgen (`signoff run signoff/daupad_core.toml`).

The coil is drawn by `coil/` (`make coil`), over a patterned ground shield of poly
strips with its own VSS pin, which the whole pad ties to the core's VSS plate. `make
coil` also solves the drawn winding as partial inductances, with the silicon or the
shield under it, and writes the result as ip/tcoil_drawn.sp. The spiral is chosen,
and a table of solved Q over half inductance and coupling written, by `make
coil-search`, outside CI. The coil cell is clean in the kit's KLayout deck (`make
coil-drc`), and `make coil-connect` reads its GDS net by net to show that PAD, RFO,
the tap lead and the shield join only where drawn. coil/README.md describes the
generator.

![tcoil](doc/coil.png)

## Results

Every figure is from the extracted core, in the run `signoff run signoff/daupad.toml`
made by `bash .ci/run` in a fresh clone (`signoff/daupad_core.toml` for the tap), from
the bench named. The specification's rows use the lumped coil at Q 8, and the rows
marked drawn use the drawn coil's solved netlist in its place. Typical is tt (1.8 V,
27 C), and the worst corner is the worst of the specification's five. The datasheet
gives min, typ and max for each figure and the curves.

| figure | bench | tt | worst (corner) | limit |
|---|---|---|---|---|
| worst S11, 2.3 to 2.5 GHz | rf | -20.5 dB | -15.13 dB (ss_hot) | -12 dB |
| insertion loss at 2.45 GHz | rf | 0.504 dB | 0.778 dB (ss_hot) | 0.8 dB |
| loss of a 0 dBm tone, transient | tone | 0.504 dB | 0.779 dB (ss_hot) | 0.8 dB |
| noise figure, .noise estimate, 290 K source | rf | 0.45 dB | 0.83 dB (ss_hot) | reported |
| worst S11 with the drawn coil, 2.3 to 2.5 GHz | rf_drawn | -19.7 dB | -14.81 dB (ss_hot) | -12 dB |
| insertion loss with the drawn coil at 2.45 GHz | rf_drawn | 0.660 dB | 0.916 dB (ss_hot) | 0.8 dB (out of reach) |
| tap peak at +1.5 A, whole pad path drop added | esd_pos | 4.22 V | 4.43 V (ss_cold) | 4.5 V |
| pad peak at +1.5 A | esd_pos | 6.86 V | 8.08 V (ss_hot) | reported |
| tap minimum at -1.5 A, whole pad path drop added | esd_neg | -2.84 V | -2.92 V (ss_cold) | -3.0 V |
| LNA gate-to-source, +1.5 A strike, peak and trailing edge | esd_pos | 2.70 V, -2.84 V | 3.00 V, -3.05 V (ss_hot) | reported |
| supply current during a 10 us ramp to 1.98 V, peak | ramp | 0.0028 mA | 0.0032 mA (ss_cold) | 1 mA |
| pad leakage at half supply | leak | | 0.0034 uA (ff_hot) | 1 uA, at ff_hot |
| supply current, idle | idd | 0.0052 uA | 1.46 uA (ff_hot) | 2 uA, at tt |
| tap capacitance, CT at 0.9 V | tap | 840 fF | | 700 fF, at tt (out of reach) |

The model's figures come from the same run (bench `model`, model and extracted core):

| figure | tt | worst (corner) | limit |
|---|---|---|---|
| model minus netlist, \|S11\| at 2.45 GHz | 5.5e-12 | | 0.05, at tt |
| model minus netlist, complex S11 at 2.45 GHz | 4.6e-10 | | 0.05, at tt |
| model minus netlist, loss at 2.45 GHz | 8.2e-10 dB | | 0.3 dB, at tt |
| model's worst loss from -40 to 125 C | 0.688 dB | 0.778 dB (ss) | 0.8 dB |
| model's worst loss from -40 to 125 C, drawn coil | 0.822 dB | 0.916 dB (ss) | 0.8 dB (out of reach) |

The strike figures are BSIM estimates of high-current behaviour. The tap's extremes
carry the whole pad's drawn path times the peak pad current: the coil's tap lead, the
pad's tap lead and CT sheet, and the core's metal (0.619 ohm positive, 0.622 ohm
negative, from `make pad`), so they are the coil's tap. The tap misses its row
because the wiring that joins 682 fully contacted drains adds 222 fF to the diodes'
616 fF. Three recorded attempts are in doc/failures/, the row is held out of reach,
and the coil is tuned for the drawn tap.

The coil is tuned on the whole pad's drawn loads for the least worst-corner loss of the
drawn coil, with both coils at -15 dB of S11 or better at every corner (`make tune`),
and the lumped coil carries the drawn spiral's capacitances and tap lead. The drawn
spiral reaches a solved Q of 5.74 over its shield (`make coil`, filament solve). With
it the pad loses 0.916 dB at ss_hot, and 0.53 to 0.77 dB at the other corners
(rf_drawn in the run above). The loss rows with the drawn coil are held out of reach
after three recorded attempts (failure notes "Drawn coil's loss, attempt 1 of 3" to
"3 of 3"), because the spiral's ground and tap-lead capacitance and its Q leave the
pad near 0.87 dB at ss_hot at every tuning that the generator draws, and the drawn
bond pad and leads add about 0.05 dB more (datasheet, section Coil).

The symmetric transformer for the differential pad pair (`make pair-coil`, chosen by
`make pair-search`: 2 turns a winding of 8 um met4 and met5, 278.8 um outside, L_d
1.174 nH, k_d 0.599, Q_d 7.15 at 2.45 GHz) is reported through the model's differential
half-circuit in the same run: its worst differential loss is 0.925 dB lumped and 1.013
dB drawn (ss, 125 C), and its worst differential S11 -15.34 dB. The pair itself is not
built yet (`signoff/pending`).

The crossings of the specification's ranges were run once on the schematic
(`make crossings`), and doc/crossings.rst lists their figures.

## Setting up and testing

```
make            # venv, gm/ID tables, the drawn core and coil pictures, every bench at tt
make gds        # build/gds/daupad_core.gds and the core's strike path report
make coil       # the spiral in coil/tcoil.toml drawn and solved: build/coil/ and ip/tcoil_drawn.sp's copy
make coil-drc   # the kit's KLayout deck on the spiral
make coil-connect # the coil cell's nets from its GDS
make pad        # the whole pad in one cell, build/gds/daupad.gds, its strike paths, drawn loads and picture
make pad-drc    # the kit's KLayout deck and Magic's full rules on the whole pad
make pad-connect  # each lead of the whole pad reaches its own pin of the core and no other
make pair-coil  # the transformer in coil/tpair.toml drawn, checked and solved, and its two netlists
make pair-connect # the transformer cell's nets from its GDS
make pair-search  # the transformer and its table of solved candidates, outside CI
make coil-search  # the spiral and the table of solved Q, outside CI (about 6 min with JOBS=6)
make tune       # the coil tuned on the extracted core (WRITE=--write sets ip/tcoil.sp)
make touchstone # the pad's .s2p at every corner from the model, and at tt from the netlist
make datasheet  # the datasheet's curves, from signoff sim runs
make crossings  # each block's shortest bench at the crossing corners, outside CI
make test       # the builds and checks above, pytest, then signoff run on each configuration in signoff/
```

`make` ends with the results table that signoff writes for every bench at tt.

`make` needs ngspice, Magic, netgen, KLayout, the SKY130 kit under `$PDK_ROOT` and
the `signoff` command, a sign-off tool that the project needs but does not contain. `signoff run`
prints a verdict on its last line. Only `SIGNOFF PASS` is signed off. Until
every part is built and every row met, the verdict is `SIGNOFF OPEN`, and the
open items are printed from `signoff/pending`. That list also names the parts of the
whole pad that are not built yet, under keys without a colon.
signoff does not judge those, so a `SIGNOFF PASS` on signoff/daupad.toml covers only
what is built.

Design notes are in doc/: the review table in doc/design_review.rst and a note
for each design failure in doc/failures/.

## Release

The release bars were last run outside CI on the retuned coil and the drawn 4 x 9 um
spiral, before the whole pad was drawn and its loads replaced the estimates, and have
not been run since. The pad stayed open on the drawn coil's loss rows and the fault
that names the loss row, which are held out of reach, and the core on its tap row.
The whole pad's top cell can't be judged by signoff and stands in `signoff/pending` as
a tool row, so the pad as a whole is not signed off. The last lines were:

    signoff run signoff/daupad_core.toml --release
    SIGNOFF OPEN daupad_core (not signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals

    signoff run signoff/daupad.toml --release
    SIGNOFF OPEN daupad (not signed off): 2 passed; open: spec, faults; not applicable: logic, liberty, arcs, reference, goals
