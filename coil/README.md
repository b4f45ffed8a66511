# Coil generator

The T-coil is a centre-tapped symmetric square spiral. You describe it with ASITIC's
Symsq parameters (ASITIC Documentation: Creation, section Symsq), and the generator
checks it, works out its figures and draws it in GDS as cell `tcoil`.

| parameter | meaning |
|---|---|
| `outer` | outer dimension, edge to edge, um |
| `width` | trace width, um |
| `spacing` | edge-to-edge spacing between turns, um |
| `turns` | integer turns, at least 1 |
| `transition` | transition space, more than width plus spacing, um |
| `metal` | winding: `met5`, `met4+met5` stitched by via4, or `met3+met4+met5` stitched by via3 and via4 |
| `transition_metal` | crossings one level down: `met4` or `met3+met4` under met5, `met3` under met4+met5 and under met3+met4+met5 |
| `tap_width` | width of the tap lead, by default the narrowest the strike allows |
| `shield` | `poly` for a patterned ground shield under the coil, by default none |

Lengths are on a 0.01 um grid. A geometry that can't be drawn raises `GeometryError`,
whose `parameter` names the parameter at fault.

## Drawing

Ring 0 is outermost. PAD and RFO leave the bottom of ring 0, PAD on the left. The
crossings alternate between the top and the bottom of the spiral, the first on top. At
each crossing the path from the outer ring on the left to the inner ring on the right
jogs across on the winding metal, and the other path dives through a column of
transition metal that fills both rows over the transition space. The centre tap lands
on the innermost ring at the middle of the side without a crossing, and its lead runs on
the transition metal into the opening and out under the right-hand sides.

| pin | metal | place |
|---|---|---|
| PAD | met5 | foot of the left port lead |
| RFO | met5 | foot of the right port lead |
| CT | transition metal (top layer) | end of the tap lead, right of the spiral |
| VSS | met1 | middle of the shield's ring on the left, with `shield` only |

Every cut sits on one lattice centred on the spiral, so overlapping boxes never place
two cuts too close.

### Three-metal winding

A `met3+met4+met5` winding adds met3 under the stack, which lowers its sheet resistance
from 17.9 to 13.0 mohm a square (about 28%). Its transition metal is met3 as well, so
wherever the transition metal runs under the winding the winding gives up its own met3
there. Its met3 is cut back by met3's spacing (0.4 um) around every transition box: the
crossing columns and stubs, the crossing landings, the tap landing, and the tap lead where
it passes under the right-hand side of each turn. Over a cut the winding continues on
met4 and met5 alone, and its met3 rejoins met4 through the via3 stitching on both sides.

The landings are cut too. The transition metal then joins the winding only through each
landing's via3 array into met4, exactly as under a `met4+met5` winding, and the tap
landing stays one array of cuts that `coil.connect` can take out.

The drawn current path (`Layout.halves`) follows this. A run is split at the edges of
each cut, and the stretch over the cut is a piece on met4 and met5, while the rest of the
run is on all three metals. The via3 arrays beside each cut are kept in `Layout.rejoins`.

### Shield

With `shield = "poly"` the generator draws a patterned ground shield (Yue and Wong,
On-chip spiral inductors with patterned ground shields for Si-based RF ICs, IEEE Journal
of Solid-State Circuits, 1998) under the coil. The shield covers a square that reaches
5 um beyond the winding on every side, so it lies under the crossings, the tap lead and
the port leads as well. The diagonals split it into four triangles of poly strips, 2 um
wide with 0.5 um slots. Each strip runs from the outer edge towards the centre, across
the winding above it, so the slots lie across the winding's current. A slot runs along
each centre line, and each strip stops 0.355 um short of the diagonals, so the strips of
neighbouring triangles are at least a slot apart.

The strips join only at the outer edge, where a 5 um ground ring of poly, li1 and met1
runs round the square. The ring is filled with licon (under npc, 0.1 um round each cut)
and mcon on the shared lattice, so its resistance is that of its met1. It is cut once, by
a continuation of the slot on the right-hand centre line under the tap lead, so neither
the ring nor the strips close a loop round the coil. The VSS pin sits on the ring's met1
in the middle of the left-hand side, opposite the cut.

The shield's layers and rules are read from the kit: poly, licon and npc from Magic's
technology file (poly 0.15 um wide and 0.21 um apart, licon 0.17 um at 0.17 um, enclosed
by 0.08 um), li1, mcon and met1 from the nominal technology LEF. The coil draws nothing
else on these layers. The shield is kept in `Layout.shield`, and it does not enter
`Layout.halves` or `Layout.lead`, so the figures and the filament solve are those of the
coil without it.

## Use

`make coil` draws the spiral kept in `coil/tcoil.toml`, solves it and writes four files
under `build/coil/`: the GDS (`tcoil.gds`), its figures (`tcoil.json`), its netlist
(`tcoil_drawn.sp`, committed as `ip/tcoil_drawn.sp`) and the tap lead's strike
resistance (`tcoil_paths.sp`, section Tap lead). It prints the area, each half's L
and R and their coupling at DC and at 2.45 GHz, the Q of a half with the metal alone and
over its ground, the tap lead's R, L and C, and how closely the ladders follow the
solve. It fails when Greenhouse's sum of the drawn spiral misses `l_half` or `k_coil` of
`ip/tcoil.sp` by more than 10%, when a ladder misses the solve by more than 2% from
2.3 to 2.5 GHz, or when the tap lead is over its 0.3 ohm (section Tap lead). It takes
about 15 s on one thread.

`make coil-search` chooses the spiral and writes `coil/tcoil.toml` and the table of
solved Q, `coil/q_table.csv` (section Search). It runs outside CI. `make coil-picture`
draws `doc/coil.png` from the GDS, `make coil-drc` runs the kit's KLayout deck on it and
fails on any violation or tool error, and `make coil-connect` checks its connectivity
against `coil/tcoil.toml`.

From Python:

```python
import coil
from coil import drawn, filaments, geometry
report = coil.spiral(400, 20, 2, 3, 24, "met5", "met4")
found = drawn.solve(drawn.read_chosen())            # solve, ground network and ladders
spec, report = coil.search.match(l_half, k)         # the fast filter: highest DC Q
low, high = coil.search.k_range(l_half)
```

| report field | meaning |
|---|---|
| `l_half`, `l_halves` | inductance of each half by Greenhouse's sum, H |
| `k` | coupling of the halves |
| `r_dc_27`, `r_dc_125` | DC resistance of a half, PAD or RFO to the tap landing, ohm |
| `q_dc` | omega `l_half` / `r_dc_27` at the Q frequency |
| `c_wind`, `c_sub` | bridge capacitance, and the winding's capacitance through the oxide, F |
| `c_tap`, `r_tap_27` | the tap lead's capacitance to substrate and the tap branch's resistance |
| `area` | drawn bounding box, um^2 |

`coil.figures.q_solved(layout)` gives each half's Q at 2.45 GHz from the filament solve.

## Symmetric transformer

The balun-fed pad pair needs its two T-coils as the two windings of one symmetric
transformer (ASITIC Documentation: Creation, section Balun). `coil.transformer` draws it
as cell `tpair`: two interleaved, centre-tapped symmetric windings, P and N, that form a
six-port. P's ports leave the bottom of ring 0 and N's leave the top. It shares the
spiral's crossings, landings, width rule, met3 cut and rejoin, shield and lattice of
cuts, so every rule in the sections above holds for it as well. You describe it with
`transformer.PairSpec`, which takes the spiral's parameters and one more.

| parameter | meaning |
|---|---|
| `turns` | integer turns of each winding, so the pair has 2 `turns` rings |
| `tap_width` | width of both tap leads |
| `pattern` | ring of each quarter-turn of the PADP half, by default `(0, 1, ..., 2 turns - 1)` |

The other parameters mean what they mean for the spiral, and one width serves both
windings. A geometry that can't be drawn raises `GeometryError` naming the parameter.

### Pattern

The PADP half (P1) leaves PADP on ring 0 and runs clockwise, a quarter-turn at a time,
from the middle of the bottom to the middle of the left side, then to the top, the right
side and the bottom again. `pattern` gives the ring that each of its 2 `turns`
quarter-turns takes. The other halves are mirror images of P1's rings: the RFOP half (P2)
about x = 0, the PADN half (N1) about y = 0 and the RFON half (N2) about both. Every ring
is therefore shared by all four halves, one quadrant each, and `pattern` must take each
ring exactly once, start on ring 0 and end on the innermost ring.

Every middle of a side is a crossing where a half changes ring. At the middles of the
left and right sides a P half crosses an N half, and at the top and bottom the two halves
of one winding cross, as in the spiral. A crossing jumps as many rings as two neighbours
in `pattern` differ by. Each crossing takes the whole transition space at its middle,
so two crossings there must not share a ring, and a pattern whose crossings overlap is
refused. Patterns that jump two or three rings need braided crossings, which are not
drawn yet, so today the only pattern that draws is the plain one for each turn count.

### Orientation

N is P mirrored about y = 0, the axis perpendicular to P's own symmetry axis, so PADN is
the mirror image of PADP. With each half's current taken from its PAD towards its RFO,
P circulates one way and N the other, so every mutual inductance between a P half and
an N half is negative and the windings aid for differential current. A half-turn
rotation of P would keep its sense of circulation and aid for common current instead.
`build(spec, orientation="turned")` draws that case for tests alone. Because P is
symmetric about x = 0, the turned pair has the same metal with PADN and RFON swapped.

`transformer.inductances(layout)` gives Greenhouse's sums between the four halves'
centre lines, in the order P1, P2, N1, N2, with each half's current from its PAD
towards its RFO. On a small pair (two turns a winding of 8 um at 2 um, 218 um outside)
they give 0.499 nH a half, P1 to P2 +0.233 nH, P1 to N1 -0.300 nH and P1 to N2
-0.211 nH, and the turned pair gives +0.211 and +0.300 nH.

### Taps and leads

Each winding's tap lands on the innermost ring, at the bottom for P and at the top for N
with an even count of turns (the other way round with an odd count). Its lead runs on
the transition metal into the opening, along the innermost ring, and out under the rings
on the right of the middle, halfway between the crossings' landings and the corners, so
that the winding's met3 keeps enough via3 on both sides of its cut. Each lead leaves the
cell on its tap's side. Both leads are held to the spiral's 0.3 ohm on the core path's
footing (`transformer.lead_resistances`, section Tap lead), and `search.lead_width`
gives the narrowest width that meets it when you pass it `transformer.build` and
`transformer.worst_lead`.

| pin | metal | place |
|---|---|---|
| PADP, RFOP | met5 | feet of the port leads below ring 0, PADP on the left |
| PADN, RFON | met5 | feet of the port leads above ring 0, PADN on the left |
| CTP, CTN | transition metal (top layer) | ends of the tap leads, right of the middle |
| VSS | met1 | middle of the shield's ring on the left, with `shield` only |

`PairLayout` has the spiral layout's fields where they apply, and `nets`, the net (`P`,
`N` or `VSS`) of each box in `rects`. `halves` holds the current paths of P1, P2, N1 and
N2 as pieces and joints from each pin to its tap landing, where both halves of a winding
end on one point. `leads` holds P's and N's tap lead from its landing to its pin, and
`ct_landings` the lengths of both tap landings.

### First transformer

`make pair-coil` draws the pair kept in `coil/tpair.toml` as `build/coil/tpair.gds`,
prints its sums and tap leads, runs the kit's KLayout deck on it and draws
`doc/tpair.png`. It also solves the four halves with filaments, a fifth coarser than the
spiral's mesh to stay within one solve's limit, prints each half's L, R and Q, the
differential and common coils and the capacitances, writes `build/coil/tpair.json`, and
writes `build/coil/tpair_drawn.sp` and `build/coil/tpair.sp`, which `signoff run` holds
equal to `ip/tpair_drawn.sp` and `ip/tpair.sp`. It fails on a tap lead over its budget,
on windings that do not aid for differential current, on a solve that fails the sign
check and on any DRC violation, and takes about 70 s on one thread. `make pair-connect`
checks its connectivity.

| figure | value |
|---|---|
| windings | 2 turns each of 9 um met3+met4+met5 at 2 um, 250 um outside, pattern (0, 1, 2, 3) |
| transition | met3, 17.76 um |
| tap leads | 30.4 um, 0.299 ohm each |
| shield | poly |
| drawn size | 270.2 x 270.2 um |
| L of a half | 0.587 nH |
| P1 to P2, P1 to N1, P1 to N2 | +0.278, -0.357, -0.252 nH |
| DRC | 0 violations |

### Search for the pair

`make pair-search` (design/search_pair.py, outside CI) chooses the pair that
`coil/tpair.toml` holds. It tries 2 and 3 turns a winding, widths from the strike's
least to 14 um, spacings of 2 and 3 um, the spiral search's stacks and transition
metals, every valid pattern of the ring count and the narrowest tap lead within 0.3 ohm.
For each it finds the outer dimension whose Greenhouse L_d meets the target with the
drawn cell inside 300 x 300 um. Patterns other than the plain one are counted as
undrawable. It first prints the k_d that can be drawn at L_d within 5% of the lumped
coil's halves. Where that reaches the lumped coil's k within 5% it aims at both, and
otherwise it sweeps L_d (0.75 to 1.20 nH) with the drawn core's bridge. It ranks the pairs
on the model with Greenhouse's sums, then on DC resistance, solves the best few
(`--solves`, 12 by default, never more than 2,000) with the filament solver in JOBS
processes (2 by default), and keeps the least worst-corner differential loss, lumped at
Q 8 on L_d, among those holding -12 dB of S11 at every corner. Every solved candidate
goes into `coil/tpair_table.csv`.

The last run of `make pair-search` with its defaults (JOBS=2, 12 solves, 112 s) tried
1144 families, of which 1056 have an undrawable pattern. At 0.910 nH it draws k_d from 0.496
to 0.568, all with 2 turns a winding, because the least drawable 3-turn pair already
overshoots 0.910 nH by more than 5%. The coupling of 0.695 can't be drawn, so L_d was
swept. All 12 solves entered the choice (an earlier run lost five to the netlist
writer's symmetry check, since scaled to the matrix). The chosen pair and the first one compare as follows
(model figures worst over the five corners at 2.45 GHz and over 2.3 to 2.5 GHz).

| figure | chosen | first |
|---|---|---|
| windings | 2 turns of 8 um met4+met5 at 2 um | 2 turns of 9 um met3+met4+met5 at 2 um |
| outer, drawn size | 278.8 um, 299.0 x 299.0 um | 250 um, 270.2 x 270.2 um |
| tap leads | 31.72 um | 30.4 um |
| L_d, k_d, Q_d (solved, 2.45 GHz) | 1.174 nH, 0.599, 7.15 | 0.912 nH, 0.585, 8.3 |
| worst differential loss, lumped (search run) | 0.925 dB | |
| worst differential S11, lumped | -15.34 dB | -11.64 dB at tt, in the tt model run below |
| `signoff sim signoff/daupad.toml model --corner tt`, loss lumped and drawn | 0.827 dB, 0.915 dB | 0.987 dB, 0.978 dB, with the mirror capacitances alone |
| the same at ss_hot, loss lumped and drawn | 0.925 dB, 1.013 dB (S11 -15.34, -15.42 dB) | |

## Figures

Inductance is Greenhouse's sum over the centre-line pieces of both halves. A piece's
own inductance is the mutual inductance of two filaments at its geometric mean
distance, 0.2235 (w + t), and neighbouring pieces are taken at the geometric mean
distance of two strips. Perpendicular pieces do not couple. The two jogs of a crossing
are modelled on the same line, so the halves are mirror images and their inductances
are equal.

Resistance uses Magic's nominal sheet and contact values from the kit's technology
file, with corners counted as 0.56 squares, the crossing column counted as its own
squares, and the landings counted in parallel with the winding above them. In a
three-metal winding the stretches over a met3 cut, landings aside, are counted on met4
and met5 alone. Every part, cuts included, follows `tc_al` from `ip/tcoil.sp`.

These DC figures are the search's fast filter. The Q at 2.45 GHz comes from the
filament solve below, because a current-crowding rule applied to every turn grows with
the square of the width and ranks narrow windings first (failure note "Crowding rule
ranked narrow windings first").

`c_wind` weights the sidewall capacitance between neighbouring turns, and the overlap of
each jog and its rows with the column below, by the square of the difference of their
places along the winding. `c_sub` takes the area and fringe rows of the winding's
lowest metal, and the area row of the transition metal where it lies below the winding.
A three-metal winding is taken as met3 under its whole area, because the transition's
met3 fills most of its cuts.

## Filament solve

`coil.filaments` solves the drawn current paths of `geometry.build` as partial
inductances (Ruehli, Inductance calculations in a complex integrated circuit
environment, IBM Journal of Research and Development, 1972). Every piece of every metal
is a bar, split across width and thickness with cells that shrink towards the sides to at
most half a skin depth at the highest frequency asked. Each filament pair along one axis
takes Neumann's integral at the exact geometric mean distance of the two sections.
Stacked metals are stitched at both ends of each piece with half its cuts, and a landing
joins the stacks through its cut array. One solve holds at most 3,000 filaments.

You run it on a spiral's Symsq parameters:

```
build/venv/bin/python -m coil.filaments 161.3 8 3 4 17.76 --metal met4+met5 \
    --transition-metal met3 --tap-width 17.76
```

From Python, `filaments.solve(layout, kit, frequencies)` returns each half's R and L
(PAD or RFO to the tap landing), their coupling k, positive for current from PAD through
the landing to RFO, and the tap lead's own R and L, solved apart so that its resistance
never enters the halves' two-port. DC is the limit f -> 0.

| the spiral above | filament solve | generator's figures |
|---|---|---|
| L PAD half, RFO half at DC | 0.803, 0.803 nH | 0.815, 0.815 nH |
| k at DC | 0.678 | 0.666 |
| R PAD half, RFO half at DC | 2.23, 2.35 ohm | 2.13, 2.16 ohm |
| Q PAD half, RFO half at 2.45 GHz | 5.01, 4.77 | 5.84 at DC resistance |

The Q includes the halves' mutual resistance, which the through current from PAD to
RFO sees in both. The DC inductance comes within 1.5% of Greenhouse's sum, which takes
the met4+met5 stack as one solid bar and so ignores the gap between the metals. Bars run
along the centre line and meet at the middle of each bend, so each bar's sheet
resistance is scaled to count a bend between equal widths as 0.56 of a square, as the
generator does, while its length stays whole for the inductance. A half that passes
under a crossing runs on met3 at the winding's width to the middle of the column, and
with an even count of turns the RFO half passes under one more crossing than PAD, which
costs it about 0.12 ohm. Bars are not split along their length, so the crowding of
current round each bend is not solved.

### Transformer pair

A differential pad pair uses two T-coils that are the windings of one symmetric
transformer, P (PADP, CTP, RFOP) and N (PADN, CTN, RFON). Its layout carries four halves
in `halves`, each drawn from its pin to its winding's tap landing in the order P1 (PADP),
P2 (RFOP), N1 (PADN), N2 (RFON), and two tap leads in `leads`, P's first.
`filaments.solve_pair(layout, kit, frequencies)` solves the four halves as one network
and each lead apart, and returns their 4 x 4 R and L matrices. Each half's current is
taken from its winding's PAD towards its RFO.

`filaments.pair_figures(solution)` gives the coils seen from P1:

| figure | differential | common |
|---|---|---|
| half inductance | L_d = L_P1 - M_P1N1 | L_c = L_P1 + M_P1N1 |
| halves' mutual inductance | M_d = M_P1P2 - M_P1N2 | M_c = M_P1P2 + M_P1N2 |
| coupling | k_d = M_d / L_d | k_c = M_c / L_c |
| half resistance | R_d = R_P1 - R_P1N1 + R_P1P2 - R_P1N2 | R_c with the signs of N taken + |

Q_d is omega L_d / R_d. The mutual resistances are in R_d for the reason that the
spiral's Q includes the halves' mutual resistance. Each half's own Q takes its R with
the mutual resistance of the other half of its winding.

The windings must oppose for current from PAD to RFO in both, so that they aid for
differential current. `filaments.check_pair` raises `FilamentError` unless M_P1N1 < 0,
M_P1N2 < 0 and L_d > L_P1 > L_c, at DC and at 2.45 GHz, and `solve_pair` calls it
unless you pass `check=False`. A winding N drawn as P turned by half a turn, rather than
mirrored, fails it.

On a pair of two-turn windings of 8 um met4 and met5 at 2 um, 128 um outside (the
testbench's mirrored pair), the solve gives the following.

| figure | DC | 2.45 GHz |
|---|---|---|
| L_P1, M_P1P2 | 0.210, 0.058 nH | 0.207, 0.059 nH |
| M_P1N1, M_P1N2 | -0.101, -0.072 nH | -0.100, -0.072 nH |
| L_d, k_d | 0.311 nH, 0.418 | 0.307 nH, 0.426 |
| L_c, k_c | 0.109 nH, -0.132 | 0.106 nH, -0.126 |
| R_d, Q_d | 0.874 ohm | 0.960 ohm, 4.92 |

The DC matrix comes within 1.5% of Greenhouse's sum of the four centre lines
(`figures.pair_inductances`).

`figures.pair_capacitances(layout, kit)` reads the pair's boxes (`rects`, with the net of
each, `P`, `N` or `VSS`, in `nets`) and cuts them into cells of at most 1 um on one grid.
In each cell the lowest metal sees the substrate, or the shield when `spec.shield` is
set, by its area row, and on the outline of all the metal by its fringe row. Each metal
sees the next one down in the cell by Magic's overlap row, and facing edges on one metal
with nothing between them and at most Magic's `sidehalo` of 8 um apart couple by its
sidewall row. The result holds:

| field | meaning |
|---|---|
| `ground` | each winding's capacitance to ground, split a quarter to PAD, a half to CT and a quarter to RFO |
| `between` | 3 x 3, P's PAD, CT and RFO by N's |
| `bridge` | each winding's PAD to RFO bridge across its own turns, weighted as `c_wind` |
| `lead` | each tap lead's capacitance on its CT, its overlap with its own winding included |

A coupling between P and N is shared between the nodes of each winding by where it lies
along that winding, linearly from PAD (0) through CT (0.5) to RFO (1), and a tap lead
lies at CT. A box of P that overlaps or touches one of N on the same metal raises
`ValueError`.

## Substrate

`coil.substrate` estimates what the silicon under the winding costs the pad. The kit
gives no substrate resistivity, so you take each figure over 1 to 20 ohm cm and keep
the worst.

The shunt network follows Yue and Wong (Physical modeling of spiral inductors on
silicon, IEEE Transactions on Electron Devices, 2000). The oxide capacitance `c_sub` is
in series with the silicon's R_si and C_si in parallel, and the network is split a
quarter to PAD, a half to CT and a quarter to RFO, as `tcoil` splits `c_sub`. R_si is
the spreading resistance of the footprint into a half-space, taken as that of a disc of
equal area, rho / (4 a). Because R_si C_si = rho eps_si for any homogeneous geometry,
that choice sets only the resistivity at which the loss peaks. The worst resistivity is
the one with the largest shunt conductance summed over the three nodes at 2.45 GHz,
found on a 60-point log grid and refined around the grid's best point. The tap lead's
`c_tap` is not part of the network and stays a plain capacitance.

The eddy loss is sigma omega^2 / 2 times the integral of |A|^2 over the silicon, with A
from the centre-line pieces of the winding, closed from RFO's foot back to PAD's. The
field of the eddy currents is ignored. That holds while the skin depth (1 mm at
1 ohm cm) is large against the coil, and since that field opposes the coil's, the
estimate errs high as the coil grows towards a skin depth. A coil wider than one skin
depth at the lowest resistivity is refused. Far off, A falls as a dipole's, so the
integral outside a box of size R falls as 1/R. The estimate therefore takes a box four
outer dimensions wide and deep and adds the tail from the half-size box, which counts
the whole half-space and errs high. Doubling the box moves the result by less than 0.1%.

A patterned ground shield replaces the network by the winding's capacitance to the shield, from Magic's `defaultoverlap` and
`defaultsideoverlap` rows to poly or met1, in series with the strips' resistance to the
ground ring and the ring's resistance to its VSS pin. `substrate.shield` takes the strip,
slot, footprint and ring from `Layout.shield` when the shield is drawn, and otherwise
from what `geometry.build` would draw. A strip carries its whole share of the current
from the ring to the winding's outer edge, and takes it in evenly under the winding.
The strips feed the ring evenly along its length, with poly, li1 and met1 in parallel.

Q of a half is Im(Z) / Re(Z) of the half driven at PAD with CT grounded and the PAD
branch on the driven end, as Yue and Wong define it. It never exceeds omega L / R.

```python
from coil import substrate
figures = substrate.summary(report)
network = substrate.worst(report.c_sub, outer ** 2, 4 * outer)
network.elements()                       # c_ox, r_si, c_si at PAD, CT and RFO
network.admittance(2.45e9)               # Y to ground of each node, S
```

For the spiral drawn before the retune (4 turns of 11 um met4 and met5 at 1.6 um,
176.7 um outside, tap lead 33.96 um, `r_dc_27` 1.671 ohm, `l_half` 0.815 nH by
Greenhouse's sum) the estimate gave the following (`coil.substrate.summary`; Q here is
omega L / R at DC, not the solve's).

| figure | value |
|---|---|
| worst resistivity | 6.59 ohm cm |
| PAD and RFO branch | 88.0 fF, 661 ohm, 10.3 fF |
| CT branch | 175.9 fF, 330 ohm, 20.7 fF |
| shunt conductance at 2.45 GHz | 2.42 mS at worst, 0.72 mS at 1 ohm cm, 1.44 mS at 20 ohm cm |
| eddy resistance, PAD to RFO | 9.7 mohm at worst, 64.0 mohm at 1 ohm cm |
| Q of a half, metal only and with the substrate | 7.51 and 7.03 |
| poly shield, PAD and RFO branch | 99.5 fF, 8.26 ohm of strips and 6.31 ohm of ring |
| poly shield, CT branch, and tap lead | 199.0 fF, 4.13 and 3.15 ohm, and 84.1 fF |
| poly shield conductance and Q of a half | 137 uS and 7.34 |
| met1 shield, PAD and RFO branch, and tap lead | 139.4 fF, 0.021 and 6.31 ohm, and 170.5 fF |

Either shield adds capacitance over `c_sub`, which the tuner must absorb.

## Strike width rule

The 1.5 A, 100 ns strike must see at most 0.1 A/um^2 of metal cross-section on its path
from PAD through the winding to the tap lead. Thicknesses are Magic's (met3 and met4
0.845 um, met5 1.26 um).

| piece | cross-section | least |
|---|---|---|
| winding | width | 11.91 um met5, 7.13 um met4+met5, 5.09 um met3+met4+met5 |
| three-metal winding over a met3 cut | width | 7.13 um, so 7.13 um sets the rule for this winding |
| crossing column | the smaller of the transition space and 2 width + spacing | 17.76 um met4 or met3, 8.88 um met3+met4 |
| arm between column and stub, where transition < width + 2 spacing | width | as the column |
| tap lead | tap width | as the column |
| cut arrays at each landing | count times the cut's rating | see below |
| via3 beside each met3 cut | count times the cut's rating | met3's share, 0.41 A or 104 via3 |

The kit states only an average-current rating for its cuts (`DCCURRENTDENSITY AVERAGE`
in the nominal technology LEF of sky130_fd_sc_hd, 0.48 mA a via3 and 2.49 mA a via4 at a
junction temperature of 90 C). That is an electromigration limit for steady current and
far below what a cut carries for 100 ns. Held to it, the 1.5 A strike would need 603 via4
or 3125 via3 at every landing, and no spiral of the planned size could be drawn. The
generator therefore holds each cut to the same 0.1 A/um^2 as the metal, over the cut's
own area: 64 mA a via4 (0.8 um) and 4 mA a via3 (0.2 um), so a landing carries the whole
strike with 24 via4 or 375 via3. This is a design rule of this coil, like the core's
metal rule, and not a rating from the kit. In a stacked winding the landing's via4s also
carry met5's share, and PAD's entry on met5 sends the lower metals' shares down the
stitching; in a stacked underpass the via3s carry met3's share. The shares follow the
sheet conductances, so met3 carries 0.41 A of the strike in a three-metal winding. The
generator sizes each landing along its ring and rejects the geometry when the ring is too
short. It also rejects a three-metal winding whose met3 beside a cut holds too few via3,
which happens on the innermost turn of a compact spiral, beside the tap lead. Raise
`outer` by a few microns to clear it.

### Tap lead

The tap lead carries the whole strike from the coil's tap to the core, and the LNA
follows the coil's tap, so the lead is held to 0.3 ohm from its landing to the CT pin.
`coil.figures.lead_resistance` counts it on the core path's footing: the kit's
high-resistance values (the maximum technology LEF of sky130_fd_sc_hd, 56 mohm a square
of met3 and 8 ohm a via3) with the metal at 125 C, a bend at 0.56 of a square, and the
landing's cuts in parallel. `coil.search.lead_width` gives the narrowest lead that meets
the budget, which is far above the strike's 17.76 um floor, and the search widens it
further where that lowers the pad's worst loss, because a wider lead puts more
capacitance on CT. `make coil` fails when the lead is over its budget. The lead from the
CT pin on to the core's CT strap is not part of the coil cell.

`make coil` writes the lead's figure as `rpath_lead` to `build/coil/tcoil_paths.sp`.
`layout/pad.py` adds it to the whole pad's drawn tap lead and the core's paths and
writes `build/gds/daupad_paths.sp`, the include that esd_pos and esd_neg read, so their
tap figures are the coil's tap. The chosen spiral's lead is 0.300 ohm (`make coil`), and
with the whole pad's path the coil's tap reaches 4.43 V and -2.92 V at ss_cold on the
extracted core with the lumped coil (esd_pos and esd_neg in `signoff run
signoff/daupad.toml` by `bash .ci/run`).

## Drawn netlist

`make coil` writes the solved spiral as `tcoil_drawn` (pins PAD, CT, RFO and VSS), the
netlist that the model reads for its drawn-coil figures. Each half is a ladder
R0 + L0 + (R1 || L1). R0 and L0 + L1 are the solve's DC resistance and inductance, and
R1 and L1 follow from the solve's impedance at 2.45 GHz exactly:

    A = Z(f) - R_dc - j omega L_dc,   1/A = (R1 + j omega L1) / (omega L1)^2

The resistance fitted includes the halves' mutual resistance and the eddy estimate, so
R1 carries them. The ladder then follows the solve within 0.2% in R and L from 2.3 to
2.5 GHz, and `make coil` fails beyond 2%. The series inductors L0 carry the solve's
mutual inductance at 2.45 GHz, so their coupling is a little above the solve's k. The
winding's capacitance bridges PAD and RFO, the ground network hangs on PAD, the tap
landing and RFO (a quarter, a half and a quarter), and the tap lead is its own R-L
branch from the landing to CT with its capacitance on CT. The lumped coil in
`ip/tcoil.sp` carries the same branch, with the lead's R, L and C copied from this
netlist. Every resistor but the
silicon's takes `tc_al`, which overstates the hot AC resistance a little, because the
skin depth grows with resistivity.

### Transformer netlists

The differential pad pair uses one symmetric transformer whose two windings, P and N,
are the pair's two T-coils. `coil.pair_netlist` writes it twice from its filament solve:
`tpair_drawn` (`write`) with ladder halves as above, and the lumped `tpair`
(`write_lumped`). Both have the pins below, and each half carries its current from its
PAD towards its RFO, so a coupling is positive where two halves aid.

| pin | use |
|---|---|
| PADP, CTP, RFOP | P winding's outer end, tap lead and far end |
| PADN, CTN, RFON | the same on N |
| VSS | ground under both windings and the tap leads' capacitance |

You pass the solve as a `PairSolve`. F is the number of frequencies, and the halves are
in the order P1 (PADP half), P2 (RFOP half), N1 (PADN half), N2 (RFON half).

| field | shape | contents |
|---|---|---|
| `title`, `ground` | text | one line on the transformer, one on the ground under it |
| `frequencies` | (F,) | Hz, ascending, with DC and 2.45 GHz among them |
| `r_halves` | (F, 4) | each half's own resistance, ohm |
| `r_matrix` | (F, 4, 4) | resistance matrix, of which the mutual terms are read, ohm |
| `l_matrix` | (F, 4, 4) | inductance matrix, H |
| `lead_r`, `lead_l` | (F, 2) | P's and N's tap lead, ohm and H |
| `lead_c` | (2,) | each tap lead's capacitance on CTP and CTN, F |
| `substrate` | dict | `kind` ("silicon" or "poly shield") and `nodes[winding][node]` = (c_ox, r, c_si) for windings `p`, `n` and nodes `pad`, `tap`, `rfo` |
| `c_between` | dict | F from each P node (`pad`, `tap`, `rfo`) to each N node, keyed by the pair of nodes |
| `c_wind` | (2,) | F from PAD to RFO across each winding's own turns |
| `tc_al` | float | 3.9e-3 unless given |

Under differential drive N carries the negative of P's currents, so each half's ladder is
fitted to its own resistance plus the mutual resistance of P's other half less those of
N's halves (minus signs swapped for N). The six couplings join the ladders' series
inductors and carry the solved mutual inductances at 2.45 GHz. The lumped netlist takes
the 4 x 4 at 2.45 GHz as four inductors and six couplings, and sets every half's
resistance for Q 8 on the differential half inductance, L_d = L_P1 - M_P1N1, at 2.45 GHz.
Its capacitances to VSS are the ground network's oxide or shield capacitances, taken
lossless. Both netlists carry the same capacitances between the windings and the same
tap leads.

A writer stops with `PairError` and writes nothing when a shape is wrong, the inductance
matrix is not symmetric and positive definite at every frequency, a ladder can't follow
its half or misses it by more than 2% in the band, or the series inductors with their
couplings are not positive definite (every |k| below 1).

## Search

`make coil-search` (design/search_coil.py) runs the extracted core and the far port at
every corner, takes every drawable geometry whose Greenhouse `l_half` and `k` lie within
5% of `ip/tcoil.sp`, and ranks them by the worst-corner pad loss through the model with
their DC resistance, winding capacitance and ground network in place, over the silicon
and over a poly shield, each with the narrowest tap lead within its budget. It solves
the best eight and keeps the one with the least worst-corner loss, widens its tap lead
in steps of up to 16 um and keeps the width with the least worst-corner loss, and writes
it to `coil/tcoil.toml`.

It then makes the table that the tuner reads, `coil/q_table.csv`, over a grid of
`l_half` (0.6 to 1.1 nH) and `k` (0.45 to 0.70) on the chosen ground. At each point it
ranks the drawable spirals the same way, solves the best two and keeps the one with the
least worst-corner pad loss. The table gives that spiral's solved Q, its winding
capacitance, the sum of its ground capacitances, and its tap lead's R, L and
capacitance. A table of the highest-Q spiral at each point would be no use to the tuner,
because those spirals are 280 to 490 um wide and carry 0.9 to 1.7 pF under the winding.
The tuner (`design/tune_tcoil.py`) reads the table with `coil.qtable.q_at` and never
solves inside its sweep. The search stops before 2,000 solves and prints its count.

The last run of `make coil-search JOBS=6` (87 solves, 5 min 59 s) found 73 spirals
within 5% of 0.895 nH and k 0.695, dropped 8 whose tap lead can't meet its budget, and
solved these eight, each over both grounds with its tap lead at the narrowest width that
meets the budget. The loss and S11 are the worst of the five corners through the model,
with the bridge of the drawn core, and Q is the lower half's at 2.45 GHz over the ground.

| spiral | Q, silicon | loss, silicon | Q, poly shield | loss, poly shield | S11, poly shield |
|---|---|---|---|---|---|
| met3+met4+met5, 4 x 9 um at 1.6 um, 172.1 um (chosen) | 5.62 | 1.266 dB | 5.74 | 0.869 dB | -15.59 dB |
| met4+met5, 4 x 12 um at 1.6 um, 192.3 um | 5.69 | 1.273 dB | 5.83 | 0.871 dB | -15.23 dB |
| met3+met4+met5, 4 x 9 um at 2 um, 174.0 um | 5.65 | 1.266 dB | 5.78 | 0.875 dB | -15.26 dB |
| met3+met4+met5, 4 x 10 um at 1.6 um, 179.5 um | 5.87 | 1.295 dB | 6.02 | 0.880 dB | -14.83 dB |
| met3+met4+met5, 5 x 9 um at 1.6 um, 156.1 um | 5.53 | 1.303 dB | 5.68 | 0.886 dB | -15.97 dB |
| met3+met4+met5, 5 x 9 um at 2 um, 158.4 um | 5.55 | 1.305 dB | 5.70 | 0.893 dB | -15.61 dB |
| met3+met4+met5, 5 x 10 um at 1.6 um, 164.1 um | 5.74 | 1.335 dB | 5.92 | 0.898 dB | -15.19 dB |
| met3+met4+met5, 4 x 11 um at 1.6 um, 186.7 um | 6.09 | 1.330 dB | 6.27 | 0.898 dB | -14.15 dB |

The shield wins for every spiral, by about 0.4 dB. A wider winding raises Q but adds
capacitance, so the narrowest winding that the strike allows wins by a few hundredths of
a dB. The chosen spiral's tap lead then went from 34.6 um (its budget's width) to
50.6 um in steps, and every step lost, from 0.869 dB at 34.6 um (192.3 fF on CT) to
0.930 dB at 50.6 um (275.7 fF), so the lead stays at 34.6 um. The table took the other
72 solves.

The spiral before this one (met4 and met5, 4 turns of 11 um, 176.7 um outside) was
chosen for halves of 0.815 nH and k 0.70 that were tuned for the lumped coil alone, and
lost 0.875 dB at ss_hot with -14.27 dB of S11. The failure notes "Drawn coil's loss,
attempt 1 of 3" to "attempt 3 of 3" give the retune that replaced it.

### Tuning

`make tune` (design/tune_tcoil.py) runs the extracted core and the far port at every
corner and sweeps the halves (0.60 to 1.10 nH) and coupling (0.45 to 0.70) through the
model, with the lumped coil at Q 8 and the drawn coil estimated as the lumped one at the
table's Q. By default the Q, capacitances and tap lead over the sweep come from the
table, scaled so that they equal the drawn spiral's own solve (`build/coil/tcoil.json`
and `ip/tcoil_drawn.sp`) at its half inductance and coupling (`--loads anchored`). The
table's spirals differ from the one drawn, so the table gives only how those figures
move over the sweep. The tuner picks the least worst-corner loss of the drawn coil with
both coils at -15 dB of S11 or better at every corner, the lumped coil inside the
specification's 0.8 dB, and k inside what the generator draws at that half inductance.
The bridge stays the drawn core's unless `--bridge` sweeps an added capacitance.
`WRITE=--write` writes the halves and coupling into `ip/tcoil.sp` with the drawn coil's
own capacitances and tap lead, and then checks the whole pad on the netlist at every
corner.

Holding both coils to -18 dB needs halves near 1.02 nH, which take the lumped coil to
0.784 dB at ss_hot on its spiral's own capacitances and leave the drawn coil's loss
where it was, so the aim was -16 dB. With the whole pad's drawn bond pad and leads no
drawable coil holds -16 dB at every corner, so the aim is now the specification's
stretch of -15 dB. A bridge moved by -100 to 100 fF changes the drawn
coil's estimated loss by at most 0.015 dB (`--bridge -100 100 10`), so the drawn MIM
stays. `--drawn-parts` prints the drawn coil's worst loss with each part of its netlist
changed alone, which shows where its loss comes from. The retune that chose the
drawn spiral took 0.895 nH and k 0.695 from the sweep anchored on the previous spiral.
The sweep anchored on the spiral then chosen moved the halves by 3.9%, inside the 5%
that the search draws around, so the spiral stands. The retune for the whole pad's
drawn loads took the halves to 0.910 nH at the same k, 1.7% from the drawn spiral's
0.895 nH by Greenhouse's sum, so the spiral stands again.

The generator's own search tries each stack with 1 to 6 turns, widths from the rule's
least to 30 um, and spacings from 1.6 to 8 um, with the smallest transition space that
keeps the column under both stubs. For each it solves the outer dimension for `l_half`,
rounds it up to 0.1 um and keeps it if it draws. `match` takes those within 5% of both
`l_half` and `k`, or within 10% where none comes within 5%, and returns the one with the
highest DC Q.

`k_range` gives the widest run of these couplings in which no two neighbours lie more
than 5% apart, so a tuner that takes k from inside it always finds a drawable geometry
within 2.5%. The halves of a single turn barely couple (k near 0), so single turns fall
outside the run.

## Checks

### Connectivity

`coil.connect` reads the coil cell alone and builds its nets. Each metal's polygons are
merged, every via3 and via4 joins the metal polygons it overlaps, and the PAD, RFO and CT
labels are placed on the polygons under them on their own metals. The spiral comes from
the `[spiral]` table of a TOML file, with the parameters above as keys and `tap_width`
given. `shield` may be left out, which means no shield.

```
build/venv/bin/python -m coil.connect build/coil/tcoil.gds --spec coil/tcoil.toml
```

The check builds the nets twice: as drawn, and with the tap landing opened, which takes
out every cut inside the box of the landing named `centre tap` in `geometry.build`. It
prints the nets, the pins on each and the shapes on the CT net, and passes when:

| state | condition |
|---|---|
| as drawn | PAD, RFO and CT are one net |
| tap landing opened | at least one cut was taken out |
| tap landing opened | PAD and RFO are one net, CT is on another |
| tap landing opened | the CT net holds only the transition metals |
| both | every shape is on the net of a pin |

With a shield the check also reads poly, li1, met1 and met2 with licon, mcon, via and
via2, so that any path from the shield up to the coil's metals is seen, and places the
VSS label on met1. It then passes only when, in both states, the VSS net holds none of
PAD, RFO and CT, and every poly, li1 and met1 shape is on the VSS net. A drawing with a
VSS label fails against a spiral without a shield, and one without a VSS label fails
against a spiral with one.

Each metal's polygons are merged by growing them 1 nm, uniting and shrinking them back,
because gdstk's union can leave a comb of strips apart from the bar that they only abut.

For the transformer, `--pair coil/tpair.toml` reads the `[pair]` table (with `pattern`
as a list) and cell `tpair`, and opens both tap landings at once. It passes when:

| state | condition |
|---|---|
| as drawn | PADP, RFOP and CTP are one net, PADN, RFON and CTN another |
| tap landings opened | at least one cut was taken out of each landing |
| tap landings opened | PADP and RFOP are one net, PADN and RFON another |
| tap landings opened | CTP and CTN are each alone, and hold only the transition metals |
| both | P's metal and N's never share a net, and every shape is on the net of a pin |

The shield is checked as for the spiral. `tests/faults/tpair_ctn_merge.patch` leaves P's
met3 uncut over the CTN lead, and the check must catch it.

It exits non-zero with a plain message on any failure, and also on a missing or
unreadable GDS or spiral file, a missing or doubled label, or a spiral that doesn't
draw. A GDS drawn from a spiral whose tap landing lies elsewhere fails too.
`tests/faults/coil_lead_merge.patch` leaves the outermost turn's met3 uncut over the tap
lead, and the check must catch it.

### DRC

The kit's KLayout deck, run by `make coil-drc` and by `tests/test_coil_drc.py`, checks
front end, back end, grid and floating metal on one thread. The tests draw a small
spiral of each stack, three-metal spirals of 3 and 4 turns, and two spirals over a poly
shield, and each must be clean. `tests/test_pair_geometry.py` draws the chosen
transformer, one of three turns a winding and one of met5 over met4, and each must be
clean too. The deck has no density rule, because the kit keeps its
density checks in a separate deck for the whole chip, which is not run on the cell.
A trial signoff configuration of the cell, not kept, was clean in signoff's DRC, but
signoff can't run LVS or extraction on a cell with no device, so the coil has no signoff
configuration and stands in `signoff/pending` as a tool row.
