# Vilma

Vilma is a tool that sizes, draws and signs off an active vector modulator on IHP SG13G2 from a phase-shifter specification. The modulator is an RC-CR polyphase filter feeding two npn13G2 Gilbert-cell VGAs with CMOS bias and quadrant switching, giving 16 states at 22.5 degrees around 5.5 GHz. This release carries the two-stage polyphase filter and the Gilbert-cell VGA from the specification through sizing, netlist and layout to sign-off on RC-extracted layouts. The bias and control cells, the top level and the views stand as open items in `signoff/pending`.

## Set-up

On a fresh machine of the project's kind you need two commands, run from the repository's root.

| command | what it does |
|---|---|
| `make` | creates both virtual environments, sizes every cell from `specs/c_band.toml` and prints its budgets per corner, writes the netlists under `build/netlist/` and draws the layouts under `build/gds/` |
| `make test` | runs the tests |
| `make check-layouts` | checks the drawn layouts against their sizing records with `layout/check.py` |

`make update-netlists` copies the generated netlists and the VGA's input admittance over the committed ones in `netlist/`. Commit them after a change to a generator or to the sizing.

## Tools you need

The machine provides ngspice 45, Magic, Netgen, KLayout 0.30, Python 3.11 and the IHP SG13G2 kit under `PDK_ROOT`. The project also needs the machine's sign-off command, `signoff`. `signoff run signoff/vector_modulator.toml` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and that is not a sign-off.

The Python packages come from PyPI. `pyproject.toml` lists numpy, scipy, optuna, scikit-rf, spicelib, klayout and pytest for `.venv`. Every ngspice run of the project's own code goes through spicelib's ngspice simulator in `vilma/simulate.py`, one run folder and one thread per run. The generators run in `.venv-hdl21` with hdl21 7.0.0 and ihp-hdl21 7.0.0 from `generators/requirements.txt`. Every named package is served, so no substitute is used.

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

`layout/check.py` confirms that every substrate ring of the record is drawn, closed and contacted, with the record's count of transistors inside, and that no transistor sits outside a ring. A later top-level check of the I and Q shields joins it there.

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

## Planted faults

Each fault is a patch under `tests/faults/` that sign-off applies to a copy of the project.

| fault | planted as | must fail |
|---|---|---|
| metal1_spacing | a Metal1 piece 0.1 um from the filter's substrate ring | drc |
| i_pair_shorted | a Metal5 strap from I+ to I- at the filter output | lvs |
| quad_collector_open | one quad instance's collector strap left out of the VGA | lvs |
| guard_ring_deleted | the VGA's cascode ring left out | `layout/check.py`, which prints "ring cascode: not found" |

## Development notes

`.ci/run` installs the system packages, checks the machine's tools, runs `make test`, then `make` and `make check-layouts`, then `signoff run` whole, and prints the open items. It passes with an empty HOME.

A clean clone ran `.ci/run` pinned to two cores (`taskset -c 0,1`) with an empty HOME in 309 s on 2026-12-23, against a limit of 60 minutes. That run installed both virtual environments, passed 274 tests and ended SIGNOFF OPEN with the figures above.

The findings of the three design reviews are in `doc/design_review.rst`.
