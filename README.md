# Vilma

Vilma is a tool that sizes, draws and signs off an active vector modulator on IHP SG13G2 from a phase-shifter specification. The modulator is an RC-CR polyphase filter feeding two npn13G2 Gilbert-cell VGAs with CMOS bias and quadrant switching, giving 16 states at 22.5 degrees around 5.5 GHz. This release carries the two-stage polyphase filter, the Gilbert-cell VGA, the bias, control and output cells and the joined top level from the specification through sizing, netlist and layout to sign-off on RC-extracted layouts. The top level's benches, the fitted table and the views stand as open items in `signoff/pending`.

## Set-up

On a fresh machine of the project's kind you need two commands, run from the repository's root.

| command | what it does |
|---|---|
| `make` | creates both virtual environments, sizes every cell from `specs/c_band.toml` and prints its budgets per corner, writes the netlists under `build/netlist/` and draws the layouts under `build/gds/` |
| `make test` | runs the tests |
| `make check-layouts` | checks every drawn layout's MIM capacitors, and the VGA's substrate rings against its sizing record, with `layout/check.py` |

`make update-netlists` copies the generated netlists and the VGA's input admittance over the committed ones in `netlist/`. Commit them after a change to a generator or to the sizing.

## Tools you need

The machine provides ngspice 45, Magic, Netgen, KLayout 0.30, Python 3.11 and the IHP SG13G2 kit under `PDK_ROOT`. The project also needs the machine's sign-off command, `signoff`. `signoff run signoff/vector_modulator.toml` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and that is not a sign-off.

The Python packages come from PyPI. `pyproject.toml` lists numpy, scipy, optuna, scikit-rf, spicelib, klayout and pytest for `.venv`. Every ngspice run of the project's own code goes through spicelib's ngspice simulator in `vilma/simulate.py`, one run folder and one thread per run. The generators run in `.venv-hdl21` with hdl21 7.0.0 and ihp-hdl21 7.0.0 from `generators/requirements.txt`. Every named package is served, so no substitute is used.

Every ngspice run uses KLU at a pivot tolerance of 0.01, through `.options klu pivrel=0.01` as the deck's last card in `vilma/simulate.py` and through `[spice]` in the sign-off configuration. At the default tolerance of 0.001 the bias sizing's fast_hot sweep finds no operating point and the extracted two-tone bench runs for over 20 minutes, and at 0.1 the extracted control cell finds none. A run of `vilma/simulate.py` that KLU cannot finish is run once more with the default solver and prints a line that says so. `tests/test_solver.py` compares one figure of every bench with KLU and with the default solver, to 0.002 dB on a gain and 0.02 % on a current. The bias cell's bench and loop bench and the VGA cell's bench first run one operating point alone and start the rest from `.nodeset` lines of its named nets (`benches/nodesets.py`). The control cell's bench does not, because from those nodesets KLU finds no operating point in its sweeps.

## Specification

`specs/c_band.toml` holds the phase-shifter specification. `python -m vilma.spec` prints it. A missing file, a missing or unknown key, a wrong type or unit and inconsistent values each stop with a one-line message that names the key, and nothing is written.

The modulator's limits are in `signoff/vector_modulator.limits.toml`, an exact copy of the locked table. The five corners there also drive the sizing.

## Polyphase filter

The cell is a two-stage RC-CR polyphase filter with on-chip input coupling and a base bias network. The differential input drives the first stage with the in-phase inputs paired, so the first stage gives equal I and Q amplitudes and the second stage corrects the phase. The two poles are staggered over 5 to 6 GHz widened by the kit's RC spread.

| port | direction | description |
|---|---|---|
| rfin_p, rfin_n | input | RF input through the coupling capacitors |
| vb | input | base bias of the VGA lower pairs, fed through the bias resistors |
| i_p, i_n | output | in-phase pair |
| q_p, q_n | output | quadrature pair, leading I by 90 degrees |
| gnd | ground | substrate ring |

`vilma/sizing/polyphase.py` picks the stage resistances and capacitances, solves the whole network with a 50 ohm source per side and the VGA's input at every output, and prints the voltage loss, I/Q amplitude imbalance and I/Q phase error per corner, worst over the band. The loss is referred to the voltage that a matched load would see. The VGA's input, 6.71 kOhm in parallel with 63.3 fF per output at tt, comes from an ngspice run of the VGA cell that `vilma/sizing/vga_input.py` writes to `netlist/gilbert_vga_input.json`. The estimate also carries the wiring that Magic's RC extraction of the drawn cell shows, 28 fF per node and 8 ohm in series with each branch, and each branch resistor is drawn 8 ohm short to make up for that series part. The sizing record in `build/sizing/polyphase.json` feeds both `generators/polyphase.py` and `layout/polyphase.py`, so the schematic and the layout cannot drift apart.

The layout places each stage's resistors and capacitors in rows of eight unit devices in the order A B C D D C B A, with two dummies at each row end and a row of dummy resistors above and below the array. The stage-2 capacitor in each column is a unit of the next branch, so that each stage-1 node joins its resistors and capacitors within one column, and that row reads B C D A A D C B, still mirrored about the centre. The inputs run on 4 um TopMetal1 feeds into the coupling capacitors, and the outputs on Metal5 tracks with a gnd shield beside each, so that no I output couples to a Q output. A p+ substrate ring on Metal1 surrounds the cell and carries gnd. The outputs are labelled on Metal5 and vb on Metal1.

### Results

The rows below are the plan's budgets for the filter, not the modulator's specification. They hold on the cell extracted by Magic with `parasitics = "rc"` at every corner with the bench `benches/polyphase_ac.sp`, which drives the cell from 50 ohm per side and loads each output with the VGA's input. The figures are the worst over the five corners, or over the 30 fixed-seed mismatch samples at tt, from `signoff run signoff/vector_modulator.toml` on 2026-12-23.

| row | budget | worst | corner |
|---|---|---|---|
| polyphase_loss | at most 5 dB | 4.65 dB | sf_split |
| polyphase_iq_amplitude | at most 0.5 dB | 0.038 dB | fast_hot |
| polyphase_iq_phase | at most 2 degrees | 1.25 degrees | fast_hot |
| polyphase_iq_amplitude_mc | at most 0.5 dB in each of 30 mismatch samples | 0.033 dB | tt, sample 14 |
| polyphase_iq_phase_mc | at most 2 degrees in each of 30 mismatch samples | 1.21 degrees | tt, sample 14 |

The same run passes drc, lvs and pex of `polyphase`, with 350 fF and 526 resistors of extracted wiring.

## Gilbert-cell VGA

The cell is one path of the modulator. A lower pair of npn13G2 (Nx 8) carries the full path current of 6 mA in every state, with split tails and the degeneration between its emitters. Above each lower collector sit a positive quad device, a negative quad device and a dump device, each built from two repeated npn13G2 of Nx 2. The sign is the quad line that conducts, and the magnitude is the share of the signal current that it takes from the dump device, set by the base voltage between them. The two dump collectors are joined and return to both outputs through four repeated npn13G2 cascodes of Nx 1 per output, so that each output carries half the path current in every state. MIM capacitors decouple the four upper base lines to gnd. The loads, bleed sources and common-mode loop belong to the top level and the bias cell; the benches supply them.

| port | direction | description |
|---|---|---|
| in_p, in_n | input | lower-pair bases, from one filter output pair |
| tail_p, tail_n | input | lower-pair emitters, to the tail sinks |
| quad_p, quad_n | input | quad lines: the conducting one sets the sign and the magnitude |
| dump | input | dump base level |
| cascode | input | cascode base level |
| out_p, out_n | output | collector outputs, shared with the other path at the top level |
| gnd | ground | substrate rings and decoupling |

### Sizing

`vilma/sizing/vga.py` reads the filter's sizing record and prints the VGA's budgets per corner before any layout. It refers every current to rppd through a temperature-flat reference, and takes the filter's loss under the VGA's own input admittance, which an ngspice deck of the lower pair under its steering devices gives for every degeneration at every corner. It sizes the sg13_lv_pmos bleed with ngspice too: the narrowest device that drives its share of the output DC, 83 %, with its gate at most 0.77 V under vcc at every corner, and whose drain admittance costs the least gain. It then picks the degeneration that leaves the larger of the two least margins of the linearity window, repeats the steering devices until the predicted 90th percentile of the RMS phase error fits 60 % of the 2.5 degree budget, and repeats the cascodes until every device's VCE, with three sigma of output offset on the devices at the outputs, stays under 1.45 V. The table names the DC share of a path half for r = 0.9 and for state 2, the bleed current and gate drive, the gain, the filter loss, S21 and IIP3, the tail headroom and each device class's VCE.

The hand model of the sizing against the extracted benches leaves S21 about 0.7 dB high at sf_split and IIP3 about 0.9 dB low at fs_split, both inside the margins of 1 dB that the sizing keeps.

### Layout

`layout/gilbert_vga.py` draws the record's devices with SG13_dev PCells. Three closed p+ substrate rings on gnd hold the lower pair, the quad with its dump devices, and the cascodes. The steering instances sit in two rows in a mirrored common-centroid order, and the cascodes alternate p and n in a mirrored order. The inputs run on thin Metal5 lines and the outputs on Metal5 tracks spaced from each other, and the four decoupling MIMs fill the right-hand side. The cell measures 130.4 um by 72.8 um.

`layout/check.py` confirms that every substrate ring of the record is drawn, closed and contacted, with the record's count of transistors inside, and that no transistor sits outside a ring. On every layout it also confirms that each Vmim cut lies inside a MIM capacitor and wholly on its TopMetal1 plate, and that each MIM has cuts. The kit's DRC deck checks no Vmim landing, and LVS passes while a cut still touches a feed strip, so this check is the one that finds a deleted top plate. It reads transistors and capacitors by their layers, so a flattened layout reads the same. On the top level, `--shields i_p,i_n,q_p,q_n` confirms that each filter output runs between gnd shields on its own layer, no more than 3 um from its edge, along its whole length outside the cells' bounding boxes.

### Results

The rows below are the plan's budgets for the VGA, on the cell extracted by Magic with `parasitics = "rc"`. `benches/gilbert_vga_cell.py` measures the cell alone between ideal tails referred to rppd, quad lines from a translinear replica and the plan's load, and reads every npn13G2 of the extracted netlist for the VCE. `benches/gilbert_vga_core.sp` and `benches/gilbert_vga_iip3.sp` drive the extracted filter and two VGAs into the same load, in the one-path states and in state 2 of the maximum-gain table. The figures are the worst over the five corners, or over the 30 fixed-seed mismatch samples at tt, from the same run on 2026-12-23.

| row | budget | worst | corner |
|---|---|---|---|
| gilbert_vga_cell_gain | at least 5.5 dB | 6.18 dB | sf_split |
| gilbert_vga_cell_sign_difference | at most 0.2 dB | 0.005 dB | sf_split |
| gilbert_vga_cell_dump_rejection | at least 30 dB | 68.2 dB | sf_split |
| gilbert_vga_cell_vce | at most 1.45 V | 1.077 V | fs_split |
| gilbert_vga_cell_vce_mc | at most 1.45 V in each of 30 mismatch samples | 1.088 V | tt, sample 5 |
| gilbert_vga_cell_tail_headroom | at least 0.35 V | 0.475 V | slow_cold |
| gilbert_vga_cell_output_dc_change | at most 2 % | 0.37 % | sf_split |
| gilbert_vga_s21 | at least 0.5 dB | 0.97 dB | sf_split |
| gilbert_vga_iip3 | at least -4.5 dBm | -2.36 dBm | fs_split |

The same run passes drc, lvs and pex of `gilbert_vga`, with 254 fF and 261 resistors of extracted wiring. It ends SIGNOFF OPEN, because the modulator's rows wait for cells that are not built.

## Bias cell

The cell holds the modulator's current reference, the tail sinks of both VGAs, the common-mode loop that drives the output cell's bleed sources, and the base levels that are referred to vcc. Every current in it is a copy of one reference unit, so the tails, the bleed and the levels all follow the same rppd corner.

The reference is a V_BE plus delta V_BE core without an amplifier. Four npn13G2 of Nx 1 in parallel, and 32 in parallel with an rppd in their emitter, run at equal currents from an sg13_hv_pmos mirror. Both sides are repeated because the kit gives each npn13G2 instance 10 % sigma of emitter area, and the delta V_BE would otherwise carry about 4 % sigma. Two sg13_hv_nmos in a stack hold both collectors at the same voltage, so a second rppd across the eight-device branch carries V_BE over its resistance. The branch current is therefore a delta V_BE term plus a V_BE term, and the sizing picks the second resistor that keeps the current times an rppd flattest from -40 to 85 degrees. A start-up branch compares a copy of the reference current with a weak pull-up and pulls the mirror's gate down until the core conducts.

| port | direction | description |
|---|---|---|
| vcc, gnd | supply | 3.3 V nominal |
| tail_i_p, tail_i_n, tail_q_p, tail_q_n | output | tail sinks of the two VGAs, 3 mA each at tt, from sg13_hv_nmos of L 1 um |
| tail_ground | ground | sources of the tails and drains of the replica and lower-base followers, joined to gnd at the top level |
| bleed_supply | supply | source of the bleed's nominal copy and plate of the loop's compensation, joined to vcc at the top level |
| bleed_gate | output | gate line of the output cell's bleed sources |
| common_mode | input | output common mode from the output cell's sense resistors |
| vb | output | lower-pair base level 1.6 V under vcc, from an sg13_hv_pmos follower in its own well |
| cascode | output | cascode base level 0.25 V under vcc |
| off | output | off level of the quad lines, 1.7 V under vcc |
| replica | output | emitter node of the control cell's replicas, 1.6 V under vcc, from an sg13_hv_pmos follower in its own well |
| reference_i, reference_q | output | reference sinks of the two converters |

The lower-base level and the replica level each come from an sg13_hv_pmos source follower in its own well, whose gate sits a resistor drop under vcc. The lower-base follower carries four reference units less the lower pairs' base currents, at about the replica follower's current density, so the two levels track. No npn13G2 of the cell sits across more than one V_BE. An npn13G2 follower with its collector on vcc would see 1.6 V, over the limit, and its V_BE would pull the level down by 65 mV at -40 degrees, whereas the PMOS follower's gate-source voltage grows in the cold and lifts the level by 0.10 V at slow_cold, as the sizing table below shows, which adds to the tails' headroom.

The common-mode loop compares the mean of the two outputs, which the output cell's sense resistors give on common_mode, with a level 0.6 V under vcc in an sg13_hv_nmos pair and drives the bleed gates on bleed_gate. Its output current flows through an 80 kOhm rppd into a diode-connected copy of the bleed that a reference copy biases, so that with no correction the bleed carries its nominal 5 mA from the reference, and the loop trims around it. The 80 kOhm sets the loop gain without moving its unity-gain frequency, and a 50 um MIM capacitor from the gate line to vcc sets the dominant pole. Each level line is decoupled to gnd by a 20 um MIM capacitor. The tails and the bleed had their own ground and supply ports before the bleed moved to the output cell, because their 12 mA and 10 mA in the cell's shared wiring lifted the reference's ground by 25 mV in the first extraction and put the reference 6 % off.

## Control cell

The cell holds one magnitude converter and one sign selector per path. The converter turns the control voltage wi or wq into a share x of a replica current of 375 uA. A two-stage amplifier with an sg13_hv_pmos input pair, which works down to 0 V, copies the control voltage onto an rppd, and a set of sg13_hv_pmos mirrors scales that current by eight into the selected quad line. The dump line gets the rest of the replica current, made at one eighth scale as a unit less a copy of the share and then scaled up, so that the converter draws little more than the replica current. A small fixed current keeps the share at about 0.006 with the control at 0 V, so the conducting quad line never falls onto the off level.

Each line ends in four diode-connected npn13G2 of Nx 1 in parallel, whose joined emitters return to the bias cell's replica node through a short rppd. The four instances are there for matching, because one replica pair serves both halves of a path and the kit gives each instance 10 % sigma of emitter area. The quad and dump devices of the VGA see the same base voltage difference as these replicas, so they split the path current in the replicas' ratio, and the base currents of the VGA come out of each replica in proportion to its share. The sign selector steers the share current into quad_p or quad_n through sg13_hv_pmos switches and clamps the other line to the off level.

| port | direction | description |
|---|---|---|
| vcc, gnd | supply | 3.3 V nominal |
| wi, wq | input | magnitude controls, 0 to 1.0 V referred to gnd |
| si, sq | input | quadrant bits, 3.3 V CMOS, high for quad_p |
| reference_i, reference_q | input | reference current from the bias cell |
| replica | input | replica emitter node from the bias cell |
| off | input | off level from the bias cell |
| quad_i_p, quad_i_n, quad_q_p, quad_q_n | output | quad base lines |
| dump_i, dump_q | output | dump base lines |

The plan asks for replicas at the quad's current density. That would take 750 uA per path and put the supply over its 14.2 mA budget, so the four-instance replicas run at an eighth of the density and their rppd emitter resistors make up the rest of the quad's I times R term at tt. At the hbt corners the kit's emitter resistance moves and the rppd does not, so the share moves from its tt curve by more than its 0.02 budget, and `control_share_deviation` stands open in `signoff/pending`. A single instance per line would meet that row but not the matching budget.

## Bias and control sizing

`vilma/sizing/bias.py` lists the devices of both cells, and `generators/bias_control.py` turns that list into each cell's netlist with Hdl21. The sizing simulates both cells in ngspice with stand-ins for the VGAs' steering devices. It picks the reference resistor over temperature, sets each level resistor, the tail width and the converter's rppd by fixed-point passes at tt, and picks the replica's emitter resistors by the largest deviation of the share from its tt curve over the five corners. It prints the supply of the whole modulator per corner, with both paths at full share, and the lower-base level.

The table below is what `make sizing` printed on 2026-12-23, on the schematics. The supply is the whole modulator's with both paths at full share, and the deviation is the share's largest difference from its tt curve over the control sweep.

| corner | supply | share at 0 V | share at 1.0 V | deviation from tt | least spacing | lower base under vcc |
|---|---|---|---|---|---|---|
| tt | 13.97 mA | 0.0070 | 0.994 | 0 | 0.75 V | 1.600 V |
| slow_cold | 12.66 mA | 0.0096 | 1.000 | 0.022 | 0.96 V | 1.498 V |
| fast_hot | 15.38 mA | 0.0062 | 0.991 | 0.014 | 0.58 V | 1.680 V |
| sf_split | 15.49 mA | 0.0090 | 0.986 | 0.017 | 0.63 V | 1.668 V |
| fs_split | 12.66 mA | 0.0056 | 0.999 | 0.021 | 0.90 V | 1.522 V |

The deviation misses its 0.02 budget at slow_cold and fs_split, for the reason given under the control cell. The sizing picks the replica's emitter rppd of 5 um width, where the deviation is least, from 4 to 6 um.

The sizing aims the share at 0.994 with 1.0 V at tt, above the 0.97 that the row asks, because the extracted converter gives about 0.009 less at full scale than its schematic. At slow_cold the schematic's share reaches its ceiling at 1.0 V.

### Matching prediction

`vilma/sizing/matching.py` predicts the 90th percentile of the modulator's RMS phase error over the 16 states from every source of mismatch that the kit models, drawn together with one fixed seed. The sources are the VGA's steering and lower devices, the control cell's replicas, the converter's current mirrors, with gm over Id from an ngspice operating point, and the filter's rppd and cap_cmim. It prints each source's part and the total against the plan's 2.5 degrees. It also gives the control cell an allotment, the largest sigma of the share at state 2 for which the total stays within 2.5 degrees, and the `control_share_sigma_mc` row holds the extracted cell to it. The table below is what `make sizing` printed on 2026-12-23.

| source | part of the 90th percentile |
|---|---|
| VGA steering and lower pairs | 1.47 degrees |
| control cell replicas, four of Nx 1 per line | 1.27 degrees |
| control cell mirrors | 0.84 degrees |
| filter rppd and cap_cmim | 0.11 degrees |
| all sources together, worst at 6.0 GHz | 2.09 degrees |

The control cell's predicted share sigma at state 2 (DC share 0.696, control 0.699 V) is 0.0180, of which 0.0153 from the replicas and 0.0100 from the mirrors, and its allotment is 0.0244.

`tests/test_sizing_matching.py` compares each source with a hand calculation, and the control cell's predicted share sigma with a 30-sample fixed-seed ngspice Monte Carlo of its schematic, whose stand-ins of the VGA's devices carry no mismatch. The Monte Carlo gives about 0.8 times the prediction, because the kit's area draw also scales each replica's emitter resistance, which the model leaves out, so the prediction errs on the safe side.

`layout/rows.py` draws both cells from their netlists. It places the devices in rows by kind, takes every terminal on its own Metal2 stub to its net's Metal3 track in a channel beside the row, and joins each net's tracks on one Metal4 spine, so that no two nets can meet by accident. `layout/bias.json` and `layout/control.json` give the wire widths of the nets that carry current.

### Results

The rows below are the plan's budgets and the issue's limits for the two cells, on the cells extracted by Magic with `parasitics = "rc"`. `benches/bias_cell.py` and `benches/bias_loop.py` measure the bias cell between ideal stand-ins of the VGAs' tails and output currents, the output cell's schematic with its loads, bleed devices, sense resistors and 50 ohm ports behind the coupling, and the control cell's reference diodes. The bleed devices' terminal voltages are read from that schematic. The reference is swept from -40 to 85 degrees against its nominal at the corner's rppd sheet. The start-up is the worse of two transients: the supply ramped from 0 V in 10 us, and the core held off at full supply, since the ramp alone starts the core in ngspice even without the start-up. The loop is broken between the output cell's and the bias cell's common_mode ports for its phase margin, by a voltage and a current injection, each in its own AC run, so that the port's own load stays in the loop. `benches/control_cell.py` drives a stand-in of the VGAs' quad and dump devices from the extracted control cell, with ideal bias lines, and runs the same netlist at tt for the share's reference curve. Every bench reads every MOS of the extracted netlist for its largest terminal voltage, and every npn13G2 for its VCE. The control bench also sets the control voltage that gives state 2's DC share on the sizing's tt curve, with stand-ins that carry no mismatch, so that the sigma over mismatch samples is the control cell's own. The figures are the worst over the five corners, or over the 30 fixed-seed mismatch samples at tt, from the sign-off in the clean-clone `.ci/run` of 5ac92e8 described under development notes.

| row | limit | worst | corner |
|---|---|---|---|
| bias_reference | at most 5 % | 4.19 % | fs_split |
| bias_startup | at least 0.95 | 1.000 | tt |
| bias_hv_voltage | at most 3.63 V | 3.629 V | fast_hot |
| bias_lv_voltage | at most 1.32 V | 0.763 V, a bleed device of the output cell | slow_cold |
| bias_vce | at most 1.45 V | 0.801 V | slow_cold |
| bias_cm_phase_margin | at least 45 degrees | 54.6 degrees | fs_split |
| bias_cm_phase_margin_mc | at least 45 degrees in each of 30 mismatch samples | 57.9 degrees | tt, sample 24 |
| bias_cm_error | at most 30 mV | 8.65 mV | sf_split |
| bias_cm_error_mc | at most 30 mV in each of 30 mismatch samples | 13.1 mV | tt, sample 6 |
| control_share_low | at most 0.01 | 0.0078 | slow_cold |
| control_share_high | at least 0.97 | 0.978 | fast_hot |
| control_share_deviation | at most 0.02 | 0.023, not met | fs_split |
| control_share_step | at least 0.001 | 0.037 | fs_split |
| control_spacing | at least 0.4 V | 0.664 V | fast_hot |
| control_vce | at most 1.45 V | 0.857 V | slow_cold |
| control_share_sigma_mc | sigma over 30 mismatch samples at most 0.0243, the allotment | 0.0122 | tt |
| control_hv_voltage | at most 3.63 V | 3.629 V | fast_hot |

The hv rows sit at the supply itself, because the start-up pull-up and the sign inverters hold a gate at one rail and a source at the other. The same run passes drc, lvs and pex of both cells. The bias cell measures 434.2 um by 565.8 um and the control cell 332.1 um by 430.9 um. The row placer spends most of that on one routing channel per row, so the two cells take more than the area goal of 0.25 mm2 for the whole modulator. The extracted reference sits 1.7 % under the schematic's at tt, and the extracted tails carry 2.9 mA where the schematic's carry 3.0 mA, from the drop along their ground port's wiring.

## Output cell

The cell holds what the output nodes carry at the output join: the two loads, the two sg13_lv_pmos bleed sources, the two common-mode sense resistors and the two output coupling capacitors. The bias cell keeps the loop amplifier and the bleed's nominal mirror and drives the bleed gates through one decoupled line, so that no output node runs to the bias cell (design review, fourth review row 1).

| port | direction | description |
|---|---|---|
| out_p, out_n | inout | the VGAs' joined collectors, the loads and the bleed drains |
| rfout_p, rfout_n | output | RF output behind the coupling capacitors |
| bleed_gate | input | bleed gate line from the bias cell's common-mode loop, decoupled to vcc here |
| common_mode | output | mean of the two outputs through the sense resistors, decoupled to gnd here |
| vcc, gnd | supply | 3.3 V nominal |

| device | kind | size |
|---|---|---|
| load_p, load_n | rppd, vcc to each output | 600 ohm, W 4 um |
| bleed_p, bleed_n | sg13_lv_pmos | W 240 um, L 0.2 um, 24 fingers |
| sense_p, sense_n | rppd to common_mode | about 10 kOhm, W 0.5 um, L 20 um |
| couple_p, couple_n | cap_cmim, top plate on the output, bottom plate on the port | side from the top-level sizing |
| gate_decoupling | cap_cmim, bleed_gate to vcc | 20 um |
| sense_decoupling | cap_cmim, common_mode to gnd | 10 um |

`vilma/sizing/output.py` lists the devices from the VGA's record into `build/sizing/output.json`, `generators/output.py` writes `netlist/output.spice`, and `layout/output.py` draws the cell from the record. The p side lies above the centre line and the n side is its mirror image. The two bleeds sit back to back in one NWell over a shared vcc source bar, and each drain runs on Metal1 only to a bar with one via stack to TopMetal1, because Metal2 over the drains added 35 fF per output in a trial extraction. The outputs enter at the left on 6 um TopMetal1 leads, the ports leave at the right on Metal5, the bleed gate and common-mode lines arrive at the bottom edge, and a 12 um Metal4 vcc rail runs along the top and bottom. A closed p+ substrate ring on gnd surrounds the cell, which measures 111.6 um by 181.2 um.

Magic's extraction with `parasitics = "rc"` gives 56.1 fF of wiring on each output node, of which 32.5 fF to vcc, mostly the bleed's finger strips, and 14.5 fF to gnd. At 0.57 dB of S21 per 100 fF that costs about 0.32 dB. The cell passes drc, lvs and pex in the clean-clone sign-off of 5ac92e8.

## Top level

`vector_modulator` joins the filter, the two VGAs, the bias, control and output cells by the plan's net table. The bias cell's tail_ground joins gnd and its bleed_supply joins vcc inside the top level.

| port | direction | description |
|---|---|---|
| rfin_p, rfin_n | input | RF input, 100 ohm differential, AC-coupled in the filter |
| rfout_p, rfout_n | output | RF output into 100 ohm differential, AC-coupled in the output cell |
| wi, wq | input | magnitude controls, 0 to 1.0 V |
| si, sq | input | quadrant bits, 3.3 V CMOS, high for quad_p |
| vcc, gnd | supply | 3.3 V nominal, ramped up from 0 V in 10 us or longer |

Ramp vcc from 0 V in 10 us or longer, because a faster ramp can take the VGA's quad devices over the 1.5 V VCE limit before the bias starts.

### Sizing and predicted table

`vilma/sizing/modulator.py` gives each output node an allotment of 50 fF and each filter output one of 8 fF for the top level's wiring, and prints the top-level S21 at r = 0.9 per corner before any layout. The VGA's input admittance, the output node's loads, sense resistors and collectors and the bleed's admittance come from ngspice. The filter's loss, the VGA's gain, the coupling network and the allotments are hand models. `vilma/sizing/output.py` picks the coupling capacitors' side at the loss minimum of the output network at 5.5 GHz, worst over the corners, with the bottom plate's substrate capacitance from Magic's Metal5 figures on the port side. It picks 70 um, which loses 0.42 dB at fs_split. Without the plate capacitance the pick would be the kit's largest MIM.

The table below is what `make sizing` printed on 2026-12-23.

| corner | VGA input | filter loss | VGA gain | coupling loss | S21 |
|---|---|---|---|---|---|
| tt | 7035 ohm, 64.1 fF | 4.57 dB | 7.00 dB | 0.405 dB | 2.03 dB |
| slow_cold | 6900 ohm, 67.6 fF | 4.67 dB | 7.00 dB | 0.396 dB | 1.93 dB |
| fast_hot | 8884 ohm, 59.2 fF | 4.38 dB | 7.14 dB | 0.414 dB | 2.35 dB |
| sf_split | 3390 ohm, 74.0 fF | 4.93 dB | 6.14 dB | 0.390 dB | 0.82 dB |
| fs_split | 16667 ohm, 54.5 fF | 4.23 dB | 8.28 dB | 0.421 dB | 3.63 dB |

At sf_split each further 10 fF costs 0.055 dB on an output node and 0.29 dB on a filter output. The hand model read S21 about 0.7 dB high at sf_split against the extracted VGA benches, of which about 0.3 dB was the benches' 5 pF coupling that this sizing now counts. The extracted top level, as built, fails s21_5g5 at every corner in the run that Results names.

The same run writes the predicted table of the plan's "Look-up table" section into `build/sizing/vector_modulator.json`. Each weight's magnitude is a signal share, which the VGA record maps to a DC share and the control cell's tt share curve maps to a control voltage. A zero weight takes 0 V, the converter's lowest setting, whose small share stays in the prediction. The predicted phase and gain combine each path's complex gain at tt and 5.5 GHz, referred to the I path.

| state | phase | si | sq | wi | wq | predicted phase | predicted gain |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0.949 V | 0 V | 0.91 | 2.03 dB |
| 1 | 22.5 | 0 | 0 | 0.902 V | 0.265 V | 22.67 | 1.97 dB |
| 2 | 45 | 0 | 0 | 0.699 V | 0.699 V | 45.58 | 1.94 dB |
| 3 | 67.5 | 0 | 0 | 0.265 V | 0.902 V | 68.50 | 1.97 dB |
| 4 | 90 | 1 | 0 | 0 V | 0.949 V | 92.07 | 2.03 dB |
| 5 | 112.5 | 1 | 0 | 0.265 V | 0.902 V | 113.49 | 2.09 dB |
| 6 | 135 | 1 | 0 | 0.699 V | 0.699 V | 135.58 | 2.12 dB |
| 7 | 157.5 | 1 | 0 | 0.902 V | 0.265 V | 157.67 | 2.09 dB |
| 8 | 180 | 1 | 1 | 0.949 V | 0 V | 180.91 | 2.03 dB |
| 9 | 202.5 | 1 | 1 | 0.902 V | 0.265 V | 202.67 | 1.97 dB |
| 10 | 225 | 1 | 1 | 0.699 V | 0.699 V | 225.58 | 1.94 dB |
| 11 | 247.5 | 1 | 1 | 0.265 V | 0.902 V | 248.50 | 1.97 dB |
| 12 | 270 | 0 | 1 | 0 V | 0.949 V | 272.07 | 2.03 dB |
| 13 | 292.5 | 0 | 1 | 0.265 V | 0.902 V | 293.49 | 2.09 dB |
| 14 | 315 | 0 | 1 | 0.699 V | 0.699 V | 315.58 | 2.12 dB |
| 15 | 337.5 | 0 | 1 | 0.902 V | 0.265 V | 337.67 | 2.09 dB |

The one-path states read about 2 degrees off their target, of which about 1.2 degrees is the filter's quadrature error and the rest the share that 0 V leaves on the off path.

### Layout

`generators/vector_modulator.py` writes `netlist/vector_modulator.spice` from the cells' netlists, and `layout/vector_modulator.py` places the five cells' layouts and routes the nets between them in the top cell. It reads every pin from the cells' own labels, so a cell that moves a pin along its edge still joins. The filter sits at the input edge. The two VGAs sit to its right with their inputs facing it, the I VGA above and the Q VGA below, and the output cell sits right of the VGAs at the output edge. The bias cell and the mirrored control cell sit below.

The four filter outputs run on 0.4 um Metal5 with a gnd shield line on each side 1.8 um from the route. i_n crosses both Q outputs and q_p crosses q_n on TopMetal1 bridges with their own TopMetal1 shields. The shorter route of each pair carries a hook, so all four routes are 107.4 um long. The outputs run on TopMetal1, 3 um on each VGA's branch and 6 um on the trunk into the output cell. The tails run on 3 um lines. gnd and vcc run on 14 um TopMetal2 rails over the bottom row and drop onto the bias and control cells' supply spines, and a 12 um TopMetal2 column feeds the output cell's vcc. The block measures 790.1 um by 852.2 um, 0.67 mm2, against the stretch goal of 0.25 mm2, which the bias and control cells alone exceed.

### Results

The clean-clone `.ci/run` of commit 5ac92e8 on 2026-12-23 passes drc, lvs and pex of `output` and of `vector_modulator` as one flattened block. LVS matches 355 devices and 10 ports, and Magic's extraction with `parasitics = "rc"` gives 13,890 fF and 6,141 resistors of wiring. `layout/check.py --shields` passes on all four filter outputs.

`benches/supply.py`, `benches/vce.py` and `benches/modulator_loop.py` drive the extracted block through the 16 states of the predicted table, the vce bench also at zero and full share of both paths in both signs. Each runs its settings in one DC sweep, each setting starting from the one before. The extracted block does not reach its intended operating point. At tt it draws 5.6 mA against the 13.97 mA of the bias sizing and the 13.93 mA of the joined schematics, its lower-pair emitters sit at 2.27 V, so the tails are nearly off, vb sits at 3.09 V, and the bias cell's ground nodes sit 35 to 253 mV over the gnd port. LVS matches, so the joins are right, and the cause is not found yet. The benches therefore read no figure of it, as the table below shows. A run of the extracted top level of commit 676fff4 in the 16 states at the five corners, made outside the sign-off because the S-parameter bench is not written yet, shows that at that operating point the block fails s21_5g5 and phase_rms_5g5 at every corner, phase_rms_band at every corner but sf_split, gain_rms_5g5 at tt, fast_hot and sf_split, and the predicted table by more than 1 dB in every state.

| row | limit | worst | corner |
|---|---|---|---|
| supply_current | at most 16 mA at 3.3 V | no figure, the bench refuses the wrong operating point | all |
| hbt_vce | at most 1.5 V | no figure, as above, and no operating point at fast_hot in some runs | all |
| modulator_supply_sizing | at most 3 % from the sizing at tt | no figure, 59.9 % before the refusal | tt |
| modulator_cm_error | at most 30 mV | no figure, 311 to 378 mV before the refusal | all |
| modulator_cm_phase_margin | at least 45 degrees | 71.8 degrees, read at the same wrong operating point | fs_split |

The supply bench refuses a supply more than 25 % from the sizing's, and the vce bench refuses outputs more than 200 mV from their target, so that no figure of the wrong operating point passes a row. Before those refusals the clean-clone run of 5ac92e8 read 5.93 mA at worst for supply_current and 59.9 % for modulator_supply_sizing.

On the joined schematics the same benches met every row at tt, slow_cold and sf_split, with 13.93 mA at tt, the largest VCE 1.14 V and the output common mode within 3.3 mV of its target, and found no operating point at fast_hot and fs_split. Each of these rows stands open in `signoff/pending` with its reason, and the Monte Carlo row of the vce bench stands as a listed miss because one sample ran over 7 minutes.

## Planted faults

Each fault is a patch under `tests/faults/` that sign-off applies to a copy of the project.

| fault | planted as | must fail |
|---|---|---|
| metal1_spacing | a Metal1 piece 0.1 um from the filter's substrate ring | drc |
| i_pair_shorted | a Metal5 strap from I+ to I- at the filter output | lvs |
| quad_collector_open | one quad instance's collector strap left out of the VGA | lvs |
| guard_ring_deleted | the VGA's cascode ring left out | `layout/check.py`, which prints "ring cascode: not found" |
| startup_kick_removed | the bias cell's start-up kick left out of its sizing and netlist | the bias_startup row |
| iq_shield_deleted | the top level's shield line above i_p's last run to its VGA left out | `layout/check.py --shields`, which prints "i_p not shielded" |

## Development notes

`.ci/run` installs the system packages, checks the machine's tools, runs `make`, then `make test`, whose top-level layout tests read the built cell layouts, then `make check-layouts` and `signoff run` whole, and prints the open items. It passes with an empty HOME.

A clean clone of commit 5ac92e8 ran `.ci/run` pinned to two cores (`taskset -c 0,1`) with an empty HOME in 2646 s on 2026-12-23, against a limit of 60 minutes. It built both virtual environments, passed 654 tests with one listed miss, and passed lock, rebuilt, drc, lvs, pex and every fault. Its spec group ended with the top level's vce-based rows unmeasured and not yet in `signoff/pending`, so it closed SIGNOFF FAIL. The next two commits add those rows to the list and make the supply and vce benches refuse the wrong operating point. No clean-clone run of the final commit was made before this release was written, so its verdict is not recorded here.

| group | b39b43c, two cores | 5ac92e8, two cores | allotment |
|---|---|---|---|
| drc, lvs and pex | 101 s | 368 s | 300 s |
| spec | 408 s | 1641 s | 500 s for the cells, 825 s for the top level's benches |
| faults | 236 s | 417 s | 300 s for the cells, 360 s for the spec faults and the shield fault |

The spec group runs over its allotment because the vce bench takes minutes per corner on the extracted top level, where a cold operating point of the joined cells converges only after long gmin and source stepping or not at all.

The findings of the four design reviews and of the layout mutant draw are in `doc/design_review.rst`.
