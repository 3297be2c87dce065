Design review
=============

The vector-modulator plan was reviewed once before any design work, and a second review read the plan and the specification again. This page keeps the result of both. Each row names the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose cell is not built yet says so, and its rule stands in the description of that cell's open item in ``signoff/pending``.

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
     - Two-stage polyphase filter near 200 ohm with a loss budget of 5 dB, sized by code at every corner. The VGA gain formula with the kit's emitter resistance comes with the Gilbert-cell VGA, which is not built yet.
     - ``tests/test_sizing_polyphase.py`` and the ``polyphase_loss`` row on the extracted filter at every corner. The gain side waits for the Gilbert-cell VGA.
   * - 2
     - The IIP3 budget holds only when the polyphase loss sits at its ceiling.
     - high
     - The VGA sizing will enforce the linearity window against the polyphase loss that ``vilma.sizing.polyphase`` writes. Not built yet.
     - Waits for the Gilbert-cell VGA sizing and the iip3 bench.
   * - 3
     - npn13G2 area mismatch with quad steering gives a predicted 90th percentile of 9.9 degrees.
     - high
     - Magnitude by tail current, sign by the quad. Not built yet.
     - Waits for the VGA matching step and the Monte Carlo rows.
   * - 4
     - A 10 ns two-tone record leaks the tones into the third-order bins and reads IIP3 about 8 dB low.
     - high
     - A 20 ns record with every line on an FFT bin. Not built yet.
     - Waits for the iip3 bench and its post-script test.
   * - 5
     - A planted spec fault is calibrated away by a refitted table, and a three-stage filter hides a doubled resistor.
     - high
     - The filter is fixed at two stages here. Faults keep the committed table. The doubled-resistor fault needs the sp bench and is not planted yet.
     - The two-stage topology is in ``generators/polyphase.py``. The fault waits for the sp bench.
   * - 6
     - Tail headroom falls to 0.19 V at slow and cold, where the tail enters triode.
     - high
     - Tail headroom of at least 0.76 V at nominal, with split tails. Not built yet.
     - Waits for the Gilbert-cell VGA and the vce bench.
   * - 7
     - A predistortion diode at full weight lets the lower-pair VCE rise to 1.5 V.
     - medium
     - Predistortion removed. Not built yet.
     - Waits for the vce bench at the extreme weights.
   * - 8
     - The supply current reaches 16.4 mA at fast and hot with rppd-referred PTAT tails.
     - medium
     - Temperature-flat tails. Not built yet.
     - Waits for the bias cell and the supply bench.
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

The second review worked from the plan alone and simulated nothing. None of its three cases can be simulated yet, because each lies in a cell or view that is not built. Each rule now stands in the description of its open item.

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
     - The dump collectors go to the outputs through two matched npn13G2 cascodes biased like the quad. The load has no centre tap. Not built yet.
     - Open item ``vilma:unbuilt:layout:gilbert_vga``. The vce bench and the output DC row of the Gilbert-cell VGA will cover it.
   * - 2
     - IIP3 is measured in an undefined state, and the 45-degree states, where both pairs run at reduced current, are more than 1 dB worse than state 0.
     - high
     - The iip3 bench runs state 2 of the maximum-gain table, and the linearity sizing uses that state's weights. Not built yet.
     - Open item ``vilma:unbuilt:bench:iip3``.
   * - 3
     - The behavioural model is compared in one state only, which hides a reversed quadrant bit.
     - medium
     - The model's complex S21 is compared with the sp bench in all 16 states, driven from the committed table. Not built yet.
     - Open item ``vilma:unbuilt:view:veriloga``.
