# Pad model

The model is the pad as a nodal network on PAD, CT and RFO. The coil is two
coupled halves, each its resistance in series with its inductance, with the
winding capacitance from PAD to RFO and the substrate capacitance split a quarter
to each end and half to the winding's tap. The tap lead (lead_r and lead_l in
series) runs from the winding's tap to CT, with its capacitance c_lead on CT, and the
winding's tap is reduced away in closed form. The coil's values are read from
ip/tcoil.sp, with every `.param` evaluated there (r_half included), and a missing or
garbled one stops the model with the file and the parameter named. The winding and
the lead follow R (1 + tc_al (T - 27)). The bond pad's and leads' capacitors are read by
name from daupad_bond in ip/daupad.sp, each between two of PAD, CT, RFO, VDD and VSS,
and stamped on the 3 x 3 with VDD and VSS at AC ground. A line that is not a capacitor
with two known nodes and a value stops the model. The core (tap diodes, rail clamp and
bridge MIM) enters as its own 3 x 3 admittance, and the far port as its admittance
on RFO, with the current through the load resistors kept apart, because the loss is
taken as the power into those resistors alone.

The core's and far port's admittances come from ngspice runs at the corner's
process and supply, at -40, 27, 85 and 125 C in one process. Each admittance is fitted
with a quadratic in temperature through the -40, 27 and 125 C runs, and the 85 C
run is kept back to check the fit. The model then gives S11 and loss as the rf
bench takes them, the pad alone as a 50 ohm two-port, and the noise figure of the
passive pad from its available gain Ga at its physical temperature T, NF = 1 +
(T / 290 K)(1 / Ga - 1).

## Model bench

The `model` bench in signoff/daupad.toml runs `build/venv/bin/python -m model.bench`
on the core as signoff gives it. You run it at one corner with

    signoff sim signoff/daupad.toml model --corner tt

It took 18 to 22 s at tt in `signoff run signoff/daupad.toml`, beside the other benches. It makes two ngspice processes side by side: the blocks
(the core driven at each node in turn with every node at half supply, and lna_port
alone) and the whole pad, driven as the rf bench drives it and, separately, between
two 50 ohm ports. The corner's header fixes one temperature, so every analysis sets
its own with `option temp` and reads back the temperature that it used. The bench
stops with an error when a run reports any other temperature, when the core's
admittances at -40 and 125 C are within 0.1% of each other, or when a run fails.

| figure | meaning |
|---|---|
| s11_mag_err | model minus netlist, linear \|S11\| at 2.45 GHz, absolute |
| s11_vector_err | \|S11 model - S11 netlist\| at 2.45 GHz |
| il_err_db | model minus netlist, loss at 2.45 GHz, absolute |
| model_loss_worst_db, model_loss_worst_temp_c | model's worst loss at 2.45 GHz from -40 to 125 C in 5 C steps, and its temperature |
| s11_85c_err, il_85c_err_db | the fit at 85 C against the 85 C run |
| nf_model_db | model's noise figure at 2.45 GHz and the corner's temperature |
| available_loss_db | 1 / Ga of the pad alone at 2.45 GHz |
| s11_model_max_db, s11_netlist_max_db | worst S11 from 2.3 to 2.5 GHz |

The bench also prints the pad's figures with the drawn coil. It reads the drawn
coil's solved netlist, ip/tcoil_drawn.sp (written by `make coil`), and puts its
ladders, winding capacitance, ground network and tap lead in place of the lumped
coil, with the same core, bond pad and far port:

| figure | meaning |
|---|---|
| il_drawn_db | loss at 2.45 GHz and the corner's temperature |
| s11_drawn_max_db | worst S11 from 2.3 to 2.5 GHz at the corner's temperature |
| model_loss_worst_drawn_db, model_loss_worst_drawn_temp_c | worst loss at 2.45 GHz from -40 to 125 C in 5 C steps, and its temperature |

The rf_drawn bench runs the same pad as a netlist (ip/daupad_drawn.sp on the
extracted core), so its il_db and s11_max_db sit beside il_drawn_db and
s11_drawn_max_db. At every corner the two losses agree within 1e-6 dB, for example
0.630887 dB and -21.3157 dB at tt and 0.868785 dB and -15.5881 dB at ss_hot from both
(`signoff run signoff/daupad.toml` by `bash .ci/run`, model and extracted core).

The rf bench's nf_db is referred to a 290 K source in benches/noise_figure.py, so it
sits beside nf_model_db at every corner.

The bench writes these files into its run folder:

| file | contents |
|---|---|
| model_sweep.csv | temp_c, s11_db, loss_db and nf_db at 2.45 GHz, -40 to 125 C in 5 C steps |
| pad_model.s2p | the pad alone, PAD to RFO, from the model at the corner's temperature |
| pad_netlist.s2p | the same two-port from the netlist |

`make touchstone` runs the bench at every corner and copies each corner's
pad_model.s2p, and tt's pad_netlist.s2p, to build/touchstone/.

## The pair's differential half-circuit

The differential pad pair drives two of these pads in antiphase through one symmetric
transformer, whose windings P and N are the two sides' coils. Under differential drive
every P node has a mirror on N at the negative voltage, so each side is daupad's own
circuit (core, bridge, bond pad and leads, far port, each side fed from its own 50 ohm)
with the transformer's differential coil in place of the lone coil. Its loss and S11
are the pair's differential loss and differential S11.

From the lumped transformer (ip/tpair.sp, `read_pair`) the side is the lone coil's
circuit with these values:

| value | from the transformer |
|---|---|
| first half | L_P1 - M_P1N1 |
| second half | L_P2 - M_P2N2 |
| mutual | M_P1P2 - M_P1N2, so k_d = M / sqrt(L_first L_second) |
| each half's resistance | r_half, Q 8 on L_P1 - M_P1N1 |
| ground capacitance at PAD, tap and RFO | c_p_pad + 2 c_pn_pad, and so on |
| tap lead | P's lead_p_r, lead_p_l and lead_p_c |

A capacitor C from a P node to its mirror on N carries twice the side's voltage, so it
counts as 2C to ground. From the drawn transformer (ip/tpair_drawn.sp,
`read_pair_drawn`) the model stamps every element of the netlist on its nodes, reduces
them to the six pins, and takes the side as (Ypp - Ypn - Ynp + Ynn) / 2 of that 6 x 6,
which is exact for the netlist when the pair is symmetric. Both follow tc_al as the lone
coil does. You pass either to `model.predict.response` as `pair=` or `pair_drawn=`.

`model.bench.pair_figures` gives the figures below for both transformers, as the model's
other sweeps do at each corner's process and supply:

| figure | meaning |
|---|---|
| pair_diff_loss_lumped_db, pair_diff_loss_lumped_temp_c | worst differential loss at 2.45 GHz from -40 to 125 C in 5 C steps, lumped transformer, and its temperature |
| pair_diff_s11_lumped_db, pair_diff_s11_lumped_temp_c | worst differential S11 from 2.3 to 2.5 GHz over the same sweep, and its temperature |
| pair_diff_loss_drawn_db, pair_diff_loss_drawn_temp_c | the same loss with the drawn transformer |
| pair_diff_s11_drawn_db, pair_diff_s11_drawn_temp_c | the same S11 with the drawn transformer |

The bench does not print them yet, because the transformer's netlists are not in ip/.

## Use from a script

The network functions in model/network.py are pure and broadcast over leading axes,
so you can sweep l_half, k_coil or an added bridge capacitance in one call to
`model.predict.response`. The runs take the header text, the netlist and a folder:

    blocks = model.runs.run_blocks(kit.header(corner), "build/extracted/daupad_core.spice", folder)
    whole = model.runs.run_pad(kit.header(corner), "build/extracted/daupad_core.spice", folder, temp)

`model.predict.coil_values(r_half=...)` replaces the coil's resistance, for example
with a drawn winding's estimated Q.
