# Vilma

Vilma is a tool that sizes, draws and signs off an active vector modulator on IHP SG13G2 from a phase-shifter specification. The modulator is an RC-CR polyphase filter feeding two npn13G2 Gilbert-cell VGAs with CMOS bias and quadrant switching, giving 16 states at 22.5 degrees around 5.5 GHz. This release carries the first cell, the two-stage polyphase filter, from the specification through sizing, netlist and layout to sign-off. The other cells stand as open items in `signoff/pending`.

## Set-up

On a fresh machine of the project's kind you need two commands, run from the repository's root.

| command | what it does |
|---|---|
| `make` | creates both virtual environments, sizes every cell from `specs/c_band.toml` and prints its budgets per corner, writes the netlists under `build/netlist/` and draws the layouts under `build/gds/` |
| `make test` | runs the tests |

`make update-netlists` copies the generated netlists over the committed ones in `netlist/`. Commit them after a change to a generator or to the sizing.

## Tools you need

The machine provides ngspice 45, Magic, Netgen, KLayout 0.30, Python 3.11 and the IHP SG13G2 kit under `PDK_ROOT`. The project also needs the machine's sign-off command, `signoff`. `signoff run signoff/vector_modulator.toml` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and that is not a sign-off.

The Python packages come from PyPI. `pyproject.toml` lists numpy, scipy, optuna, scikit-rf, spicelib, klayout and pytest for `.venv`. The generators run in `.venv-hdl21` with hdl21 7.0.0 and ihp-hdl21 7.0.0 from `generators/requirements.txt`. Every named package is served, so no substitute is used.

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

`vilma/sizing/polyphase.py` picks the stage resistances and capacitances, solves the whole network with a 50 ohm source per side and an estimated VGA load, and prints the voltage loss, I/Q amplitude imbalance and I/Q phase error per corner, worst over the band. The loss is referred to the voltage that a matched load would see. The per-node wiring capacitance in the estimate comes from Magic's extraction of the drawn cell. The sizing record in `build/sizing/polyphase.json` feeds both `generators/polyphase.py` and `layout/polyphase.py`, so the schematic and the layout cannot drift apart.

The layout places each stage's resistors and capacitors in rows of eight unit devices in the order A B C D D C B A, with two dummies at each row end and a row of dummy resistors above and below the array. Every net runs on Metal4 tracks in the channels between rows, joined on the left by Metal3 spines. A p+ substrate ring on Metal1 surrounds the cell and carries gnd. The dummies do not form a ring around each capacitor row, which sees the routing channels above and below it.

### Results

The rows below are the plan's budgets for the filter, not the modulator's specification. They hold on the extracted cell at every corner with the bench `benches/polyphase_ac.sp`, which drives the cell from 50 ohm per side and loads each output with 20 kOhm and 60 fF. The figures are the worst over the five corners, or over the 30 fixed-seed mismatch samples at tt, from `signoff run signoff/vector_modulator.toml` on 2026-12-22.

| row | budget | worst | corner |
|---|---|---|---|
| polyphase_loss | at most 5 dB | 4.41 dB | sf_split |
| polyphase_iq_amplitude | at most 0.5 dB | 0.108 dB | fast_hot |
| polyphase_iq_phase | at most 2 degrees | 1.48 degrees | slow_cold |
| polyphase_iq_amplitude_mc | at most 0.5 dB in each of 30 mismatch samples | 0.109 dB | tt, sample 29 |
| polyphase_iq_phase_mc | at most 2 degrees in each of 30 mismatch samples | 0.89 degrees | tt, sample 16 |

The same run passes drc, lvs and pex of `polyphase`, the lock, the rebuilt netlist and both planted faults of the cell. It ends SIGNOFF OPEN, because the modulator's rows wait for cells that are not built.

## Planted faults

Each fault is a patch under `tests/faults/` that sign-off applies to a copy of the project.

| fault | planted as | must fail |
|---|---|---|
| metal1_spacing | a Metal1 piece 0.1 um from the substrate ring | drc |
| i_pair_shorted | a Metal5 strap from I+ to I- at the filter output | lvs |

## Development notes

`.ci/run` installs the system packages, checks the machine's tools, runs `make test`, then `make`, then `signoff run` whole, and prints the open items. It passes with an empty HOME.

A clean clone ran `.ci/run` pinned to two cores (`taskset -c 0,1`) with an empty HOME in 127 s on 2026-12-22, against a limit of 60 minutes. That run installed both virtual environments, passed 101 tests and ended SIGNOFF OPEN.

The design review's findings and the cases of the second review are in `doc/design_review.rst`.
