Design review
=============

The vector-modulator plan was reviewed once before any design work, a second review read the plan and the specification again, a third worked cases through the change to magnitude by current steering, and a fourth worked cases where the cells meet at the top level. A random draw of layout mutants then found one escape. This page keeps the result of all of them. Each row names the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet says so, and its rule stands in the description of that part's open item in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The VGA gain cannot make up a 9 dB polyphase loss once the kit's emitter resistance and the 50 ohm port are counted, so S21 falls below 0 dB.
     - high
     - Two-stage polyphase filter near 200 ohm with a loss budget of 5 dB, sized by code at every corner. The VGA sizing computes the gain with the kit's emitter resistance, the high-injection knee and the 50 ohm port, and holds S21 at r = 0.9 to 0.5 dB plus a margin at every corner.
     - ``tests/test_sizing_polyphase.py``, ``tests/test_sizing_vga.py`` (gain against the VGA schematic in ngspice), and the ``polyphase_loss`` and ``gilbert_vga_s21`` rows on the extracted cells at every corner.
   * - 2
     - The IIP3 budget holds only when the polyphase loss sits at its ceiling.
     - high
     - The VGA sizing takes the filter's loss under the VGA's own input admittance at every corner, and picks the degeneration that leaves the larger of the two least margins of S21 and IIP3.
     - ``tests/test_sizing_vga.py`` (the intercept formula against a two-tone run) and the ``gilbert_vga_s21`` and ``gilbert_vga_iip3`` rows. The top-level iip3 bench is not written yet.
   * - 3
     - npn13G2 area mismatch with quad steering gives a predicted 90th percentile of 9.9 degrees.
     - high
     - First magnitude by tail current. The third review replaced it with current steering above a constant-current pair, where zero weight dumps all current, and the sizing repeats the steering devices until its predicted 90th percentile fits 60 % of the 2.5 degree budget.
     - ``tests/test_sizing_vga.py`` (phase errors of known mismatches by hand, and the predicted gain sigma of a path against a 30-sample ngspice Monte Carlo of the schematic). The modulator's Monte Carlo rows wait for the sp bench.
   * - 4
     - A 10 ns two-tone record leaks the tones into the third-order bins and reads IIP3 about 8 dB low.
     - high
     - A 20 ns record with every line on an FFT bin, read by ``benches/iip3_post.py``, which refuses a record whose products are not clear of its floor or not third order.
     - ``tests/test_iip3_post.py`` (known cubics against the closed form, in Python and in ngspice) and ``tests/test_bench_gilbert_vga.py`` (the VGA's two-tone bench through a known cubic).
   * - 5
     - A planted spec fault is calibrated away by a refitted table, and a three-stage filter hides a doubled resistor.
     - high
     - The filter is fixed at two stages here. Faults keep the committed table. The doubled-resistor fault needs the sp bench and is not planted yet.
     - The two-stage topology is in ``generators/polyphase.py``. The fault waits for the sp bench.
   * - 6
     - Tail headroom falls to 0.19 V at slow and cold, where the tail enters triode.
     - high
     - Lower-pair bases 1.6 V under vcc, split tails with the degeneration between the emitters. The bias cell draws each tail as one sg13_hv_nmos of W 1056 um and L 1 um, mirrored from a diode of the same length on its own ground port, so that the 12 mA of the tails does not lift the reference's ground. The lower-pair base level comes from an sg13_hv_pmos follower whose level rises by 0.10 V toward vcc at slow_cold in ``make sizing`` of 2026-12-23, as the replica level does, so the headroom there exceeds the VGA row's, which holds the level fixed (fourth review, row 6).
     - The ``gilbert_vga_tail_headroom`` row at every corner, with ideal tails referred to rppd. The headroom with the bias cell's tails and base level waits for the top-level vce bench, open item ``vilma:unbuilt:bench:vce``.
   * - 7
     - A predistortion diode at full weight lets the lower-pair VCE rise to 1.5 V.
     - medium
     - Predistortion removed.
     - The ``gilbert_vga_vce`` row at full and zero steering.
   * - 8
     - The supply current reaches 16.4 mA at fast and hot with rppd-referred PTAT tails.
     - medium
     - Temperature-flat tails from a V_BE plus delta V_BE reference in the bias cell. The bias sizing prints the whole modulator's supply at every corner, with each corner's rppd sheet and temperature, the mirror reference branches and the tails' V_DS: 13.97 mA at tt and at most 15.49 mA at sf_split, from ``make sizing`` on 2026-12-23 with the sg13_hv_pmos lower-base follower.
     - ``tests/test_sizing_bias.py`` (the supply against a hand sum, and the reference over temperature) and the ``bias_reference`` row at every corner. The ``supply_current`` row waits for the top level and its supply bench.
   * - 9
     - With weights bounded to [0, 1], the off path at 90 and 270 degrees can be trimmed only one way.
     - medium
     - Signed weights, one-path states set by quadrant number. Not built yet.
     - Waits for the look-up table and its test with errors of each sign.
   * - 10
     - Sign-off alone counts about 65 core-minutes against 60 minutes on two cores.
     - medium
     - CI is timed on two cores at every landing that adds a bench or a fault.
     - The two-core time in the README's development notes.

Second review
-------------

The second review worked from the plan alone and simulated nothing. Its first case is now built into the Gilbert-cell VGA. The other two lie in views that are not built, and their rules stand in the descriptions of their open items.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The dump pair, tied straight to a load tap, sees about 1.9 V across collector and emitter, and its current bypasses the loads, so the output common mode moves with the state.
     - high
     - The dump collectors are joined and feed both outputs through matched npn13G2 cascodes, repeated instances per output. The load has no centre tap.
     - ``tests/test_generator_gilbert_vga.py`` (connections) and the ``gilbert_vga_vce`` and ``gilbert_vga_vce_mc`` rows at full and zero steering.
   * - 2
     - IIP3 is measured in an undefined state, and the 45-degree states, where both pairs run at reduced current, are more than 1 dB worse than state 0.
     - high
     - The VGA's two-tone bench runs state 2 of the maximum-gain table, each path at the signal share 0.636 through a translinear replica. With magnitude by steering the lower pairs carry their full current in every state. The top-level iip3 bench is not written yet.
     - The ``gilbert_vga_iip3`` row. Open item ``vilma:unbuilt:bench:iip3``.
   * - 3
     - The behavioural model is compared in one state only, which hides a reversed quadrant bit.
     - medium
     - The model's complex S21 is compared with the sp bench in all 16 states, driven from the committed table. Not built yet.
     - Open item ``vilma:unbuilt:view:veriloga``.

Review of the change to magnitude by current steering
-----------------------------------------------------

A corner probe showed that magnitude by tail current could not hold S21 and IIP3 together, and the plan moved to current steering above a constant-current lower pair, with bleed sources at the outputs. A third review worked cases through the changed plan with small decks on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With most of the output DC from the bleed, each per cent of path current moves the output by 36 mV, and tail and cascode mismatch push the quad VCE over 1.5 V.
     - high
     - A common-mode loop trims the bleed. The VGA sizing adds three sigma of output offset from its steering and cascode mismatch to the output devices' VCE, and repeats the cascodes until every corner stays under 1.45 V. The bias cell's loop senses the mean of the outputs through two 10 kOhm rppd, compares it with a level 0.6 V under vcc, and trims a bleed whose nominal current comes from the reference. The VGA benches still hold the common mode with an ideal loop.
     - ``tests/test_sizing_vga.py`` (offset by hand), the ``gilbert_vga_vce_mc`` row over 30 mismatch samples, and the ``bias_cm_phase_margin`` and ``bias_cm_error`` rows at every corner and in 30 mismatch samples.
   * - 2
     - A sg13_hv_pmos bleed that stays saturated adds 0.19 pF and 3 mS per side and takes about 1.5 dB of S21.
     - high
     - The VGA sizing picks an sg13_lv_pmos bleed of W 240 um and L 0.2 um from ngspice runs of the kit model and loads its benches with that device's admittance. The bias cell draws that device, on its own supply port with its own well, and its gate stays within 0.8 V of vcc.
     - ``tests/test_sizing_vga.py`` (the bleed against an ngspice run of the device), the ``gilbert_vga_s21`` row, and the ``bias_lv_voltage`` row, which reads every sg13_lv device of the extracted bias cell.
   * - 3
     - Rppd at res bcs is 234 ohm against 260 ohm, so currents rise by 11 %, and the supply budget divided by 1.1 is too loose.
     - medium
     - The VGA sizing refers every current to a temperature-flat voltage across rppd at each corner's sheet and temperature, and the benches mirror their tails from a kit rppd in the same way. The bias cell does the same in silicon, and the bias sizing holds the whole modulator to 14.2 mA at tt and 16 mA at every corner with its reference, mirrors and converters counted.
     - ``tests/test_sizing_vga.py`` (reference current by hand) and ``tests/test_sizing_bias.py`` (the supply per corner and against a hand sum). The ``supply_current`` row waits for the top level.
   * - 4
     - The steering law moves with temperature and the hbt corner, so one committed table errs by 4 degrees at fs_split.
     - medium
     - A translinear replica sets the magnitude. The control cell's replicas run at half the quad's current density, because full density would take 750 uA per path and put the supply over its budget, and an rppd in each replica's emitter makes up the rest of the quad's I times R term at tt. The kit's emitter resistance moves with the hbt corner and the rppd does not, so some of the law's corner shift remains.
     - ``tests/test_sizing_bias.py`` (deviation by hand) and the ``control_share_deviation``, ``control_share_low``, ``control_share_high`` and ``control_share_step`` rows on the extracted cell at every corner.
   * - 5
     - A ring check that looks only around quads passes a deleted lower-pair or cascode ring.
     - medium
     - ``layout/check.py`` matches every ring that the sizing record places, by its transistor count, and refuses an outer ring standing in for a deleted inner one.
     - ``tests/test_check.py`` (each kind of ring deleted on a copy) and the planted fault ``guard_ring_deleted``.

Review of the top level, the look-up table and the run-time plan
----------------------------------------------------------------

The fourth review worked cases by hand where the four signed-off cells meet. Rows 1, 2 and 4 are built with the output cell and the top level. Row 5, the halved tail, belongs to a planted fault of the specification that is not built yet, and its rule stands in the plan and in the open items of ``signoff/pending``. Rows 3 and 6 were faults in the landed cells and are repaired.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The bleed drains are ports of the bias cell below the VGAs, so each output runs there and back. A probe of the joined cells measured about 2.1 dB of S21 lost to the bias cell's output wiring, which takes S21 at sf_split under the specification's 0 dB while the sizing prints a pass.
     - high
     - The loads, the bleed devices, the common-mode sense resistors and the coupling capacitors sit in the output cell at the output join. The bias cell keeps the loop amplifier and the bleed's nominal mirror and drives the bleed gates through one decoupled line. ``vilma/sizing/modulator.py`` gives each output node an allotment of 50 fF and each filter output one of 8 fF, and prints the top-level S21 per corner before any layout.
     - ``tests/test_sizing_modulator.py`` (the S21 pick of the weakest corner and a case just under 0.5 dB), the output cell's extraction, and the top-level ``s21_5g5`` row, which waits for the S-parameter bench.
   * - 2
     - A coupling capacitor sized as if the output node were resistive comes out near 0.7 pF and costs more than 1.2 dB, and a large one with its bottom plate on the node costs more than it saves.
     - high
     - ``vilma/sizing/output.py`` picks each coupling capacitor's side at the loss minimum of the output network at 5.5 GHz, worst over the corners. The node's admittance comes from ngspice, and the bottom plate's substrate capacitance, from Magic's extraction figures for Metal5, sits on the port side. The loop's phase margin is measured on the top level with the chosen capacitors in place.
     - ``tests/test_sizing_output.py`` (the loss against a second network solution, and the pick moving with the plate capacitance) and the ``modulator_cm_phase_margin`` row.
   * - 3
     - Each translinear replica is one npn13G2 of Nx 1, and one replica pair serves both halves of a path, so the replicas add about 14 % sigma to the share's ratio and the predicted 90th percentile of the RMS phase error reaches about 3.4 degrees against the plan's 2.5.
     - high
     - Each replica line is four repeated npn13G2 of Nx 1, and ``vilma/sizing/matching.py`` predicts the modulator's 90th percentile from the VGA's devices, the replicas, the converter's mirrors and the filter's passives together, with each source's part, and gives the control cell an allotment for the share's sigma at state 2. The replicas now run at an eighth of the quad's current density, so their emitter rppd carries more of the quad's I times R term, which moves with the hbt corner while the rppd does not. The share's deviation from its tt curve over the corners therefore rises above its 0.02 budget, and that row stands open in ``signoff/pending`` with its best figure.
     - ``tests/test_sizing_matching.py`` (each source against a hand calculation, and the control cell's predicted share sigma against a 30-sample ngspice Monte Carlo of its schematic) and the ``control_share_sigma_mc`` row on the extracted cell over 30 mismatch samples.
   * - 4
     - The run-time caps of the plan add up to more than 60 minutes on two cores once the top level's extraction, benches and faults are counted.
     - medium
     - The plan holds an allotment for every part of CI, and each landing that adds a bench or a fault is timed on two cores with ``taskset -c 0,1`` against it. The top-level benches run each corner's states in one DC sweep, each setting starting from the previous solution.
     - The two-core CI time in the README's development notes, with each sign-off group against its allotment.
   * - 6
     - The bias cell's lower-base follower is an npn13G2 with its collector on vcc and its emitter 1.6 V under vcc, above the 1.5 V that every HBT must stay under, and no bias or control row reads an HBT.
     - high
     - The lower-base level comes from an sg13_hv_pmos source follower in its own well, drawn like the replica level's, fed by four reference units. Its gate-source voltage rises in the cold as the lower pair's V_BE does, so the level tracks the replica level and the tail headroom grows at slow_cold instead of shrinking.
     - The ``bias_vce`` and ``control_vce`` rows, which read every npn13G2 of each extracted cell for its VCE at every corner, and ``tests/test_bench_bias.py`` and ``tests/test_bench_control.py`` (the reading in both orders and just past 1.45 V).

Layout mutant draw
------------------

A random draw of nine layout mutants caught seven of the eight that change anything. The escape is below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Deleting the TopMetal1 plate of the VGA's quad_n decoupling capacitor passes lvs, because two of its 625 Vmim cuts still touch the feed strip, and passes drc, because the kit's deck checks no Vmim landing.
     - high
     - ``layout/check.py`` confirms on every layout that each Vmim cut lies inside a MIM capacitor and wholly on TopMetal1, and that each MIM has cuts. It finds capacitors and transistors by their layers, so a flattened layout reads the same.
     - ``tests/test_check.py`` (a deleted plate and a shifted cut on a copy of the VGA, both failing, and a flattened copy passing) and ``make check-layouts`` on all four layouts.
