Design review
=============

The plan was reviewed before design work by reads that had only the requirements and
the plan. Each fault below came with a case worked by hand, and each was fixed in the
plan without easing a limit. A second read of the plan added the last two rows.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The locked rows ``swing``, ``freq_code0`` and ``freq_code7`` name a tune bench that the plan did not have, so they fail as having no bench.
     - blocks 3 rows
     - ``benches/tune.sp`` starts the whole macro with the kick and measures the last 20 tank periods of a 60 ns run.
     - the three rows in ``signoff run``
   * - A model frequency of 1/(2 pi sqrt(L C/2)) with the core's capacitance alone is 1.1 to 1.6% high at code 7 with the derated Q, and misses the off-core loads by 2.4 to 4.5%.
     - blocks 1 row
     - The model uses f = (1/2 pi) sqrt(2/(L C) - (R/L)^2) with C0 and dC from a block simulation of the loaded tank node.
     - ``model_frequency``, with the model (not built yet)
   * - ``qscale`` applied as R = R0 qscale would raise Q at qscale 0.7 and judge every derated row at the best Q.
     - blocks every derated row
     - The spiral's series resistance is R0 / qscale.
     - ``tests/test_spiral.py``, which evaluates the written subcircuit at both values
   * - With only the core's capacitance in the frequency plan, code 0 at ss_cold with the derated Q fell to 2.00 to 2.05 GHz.
     - margin on ``freq_code0``
     - Capacitance is budgeted at the tank node with every load and the loss pull.
     - ``freq_code0`` and ``freq_code7`` at every corner and both Q values
   * - The spiral ignored the metal corner, and at ss, 1.62 V, 100 C with high resistance a 2.5 nH spiral gave 0.53 to 0.60 V of swing.
     - blocks ``swing``
     - The corners carry ``met5_rs``, ``met5_ca`` and ``met5_cf``, the spiral follows them with tc1, ss_hot was added, and the spiral became four turns (4.51 nH).
     - ``swing`` at ss_hot, code 7, qscale 0.7
   * - Off bank switch nodes returned to ``vdd`` follow the tank and peak at 2.4 to 2.8 V.
     - reliability
     - Off switch nodes are held at a mid-supply bias through res_high_po, and the bias is switched off in sleep.
     - the project's row ``device_voltage`` of the stop bench, open at ff_hot (``signoff/pending``)
   * - A 4.5 mA tail at L 0.5 um has 6.7 pF of mirror gate, which 100 uA settles in about 60 ns.
     - blocks ``ready_time``
     - The tail is L 0.3 um (about 1 pF of gate) and a one-shot precharges the mirror gate when ``run`` rises.
     - ``bias_ns`` of the wake bench, and ``ready_time``
   * - With ``test`` high, ``en`` falling mid-gate leaves a stale gate that closes at the next wake and reports a short count as valid.
     - wrong count reported valid
     - A measurement is abandoned when the synchronised ``ready`` falls while the gate is open, and the ``clk_div`` domain is reset asynchronously.
     - ``tests/rtl/sialo_test_tb.sv`` cases for ``ready`` and ``test`` dropped mid-count and reset with ``clk_div`` stopped, and the same cases around the model in ``benches/logic.sv``, all under ``logic_bench``
   * - ``en`` falling 0.3 ns after a ``clk_div`` rising edge cut the high phase to 0.5 ns while ``ready`` was high.
     - clock glitch
     - ``ready`` clears at once, ``clk_div`` is held low from its next falling edge, and ``run`` falls only after that.
     - the project's rows ``stop_pulse``, ``stop_ready`` and ``stop_held`` of the stop bench, at tt and ff_hot
   * - The locked rows imply about 270 CPU minutes, 35 to 45 minutes of CI.
     - misses the 30-minute aim
     - Short tune deck, a 200 ns wake, and faults aimed at short benches.
     - the CPU time of each bench at tt in the README
   * - A divider that loses one tank edge in nine passes both ``missing_edges`` (which allowed one tank period of error) and a count predicted from the measured divided period, so the clock could ship 11% slow.
     - wrong frequency passes
     - A divided period is faulty when it differs from eight tank periods by more than half a tank period, and the count is predicted from the tank frequency measured on the transistors.
     - ``tests/test_waveform.py`` (one edge in nine, one edge dropped once), ``count_gate8``
   * - ``ready`` falling during the count hand-back cleared the count asynchronously while the reference domain still saw ``ready`` high, so a count of zero was reported with ``done``.
     - wrong count reported valid
     - The count register and its done flag are reset only by ``test`` low.
     - ``tests/rtl/sialo_test_tb.sv`` case with ``ready`` falling in each reference period of the hand-back, under ``logic_bench``

First circuit and changed core
------------------------------

The first circuit was then measured at every corner, and the plan's changed core was
read once more by a reviewer who had only the requirements and the changed plan. The
faults below were each shown with numbers from those runs.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ss_cold, code 7, qscale 0.7: the NMOS and PMOS gate-source voltages and the tail were stacked across 1.62 V, the tail passed 0.32 mA of 4 mA and the kicked tank decayed (no swing, no ``ready``).
     - blocks ``ready_time``, ``ready_clean``, ``swing``
     - The NMOS gates are coupled from the opposite tank node through MIM and biased on their own, so only the PMOS gate-source voltage and the tail share the supply.
     - ``ready_time``, ``ready_clean`` and ``swing`` at ss_cold; the core operating point at ss_cold in the design notes
   * - ff_hot, code 0, qscale 1: the voltage-limited tank swung 2.06 V differential, and pairs of core devices saw 2.03 to 2.12 V.
     - reliability
     - An amplitude loop trims the tail from the detector's held peak, so the tank stays current-limited. The device-voltage figure takes every terminal pair of every device of the five blocks at codes 0 and 7.
     - ``device_voltage`` at ff_hot, 0 and 100 C, codes 0 and 7; the amplitude loop's step-response rows
   * - ff_hot, sleep entry: the kick plate rang every cycle and reached 2.5 V after ``en`` fell, and a detector coupled gate reached -0.71 V.
     - reliability
     - The kick plate is held stiff while running. The kick re-arms, and the coupled gates are released, only on ``run_late``, which falls at least 10 ns after ``run``.
     - ``device_voltage`` over the stop bench's sleep entries
   * - ss_cold, code 7, qscale 0.7: the tune bench printed 1.713 GHz from a tank that had decayed under 0.1 mV, so ``freq_code7`` read met on a dead oscillator.
     - false pass
     - The tune bench runs 80 ns and prints no frequency when the swing is under 0.3 V.
     - the frequency rows at every corner; the decaying-tank case of the tune script's tests
   * - ss_hot: the detector threshold measured 0.36 V against a clock path shown only at 0.3 V, and the offset resistor's corner moved it by 16.5%.
     - ``ready`` before a clean clock
     - The threshold is set near 0.41 V with its offset current and resistor of one kind, so that the resistor corner cancels.
     - the threshold bench's rows at every corner
   * - ff_hot, qscale 1: a change of ``code`` from 7 to 0 while running raised the peak by a factor of 1.32 for a few cycles.
     - reliability
     - ``code`` is latched while ``run`` is high.
     - the code change in the stop bench, under ``device_voltage``
   * - The CI estimate left out the stop bench at more corners, the device-voltage runs and the threshold search, about 120 to 200 CPU minutes more.
     - misses the 30-minute aim
     - The stop bench wakes and stops several times in one transient and runs at three corners.
     - the CPU time of each bench in the README
   * - With the NMOS gates coupled, the PMOS diodes set the common mode at 1.06 to 1.44 V at ff_hot, so the current-limited ceiling is about 1.1 V differential, and a loop target of 1.1 V would sit on it.
     - reliability
     - The loop's target is well under the ceiling at every corner.
     - ``device_voltage`` at ff_hot, 0 and 100 C; the amplitude loop's rows
   * - The coupled NMOS gates start from about 0.26 V in sleep, so each coupling MIM needs about 0.8 pC at wake; through 20 kohm from a 50 uA bias they took about 90 ns at ss_cold and ``ready`` came at 107 ns.
     - blocks ``ready_time``
     - The fast start holds the coupled gates at ``vdd`` while the tank falls to its common mode, and they then settle to a 200 uA bias through 10 kohm.
     - ``ready_time`` at ss_cold and ss_hot, code 7, on the extracted core

Start sequence, loop, 2.4 GHz range and redrawn core
----------------------------------------------------

The extracted macro was then run outside the project's cases (the skew corners, the
crossings of the ranges, and the core extracted with its wiring resistance), and the
plan for a start sequence, a new loop, the 2.4 GHz range and a redrawn core was read by a
reviewer who had only the requirements and the changed plan. Each fault below came with
the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ff_hot, code 0: the fast start held the coupled NMOS gates at ``vdd`` while the tank already swung, so ``gn`` reached 2.300 V at 8.25 ns and forward-biased the pull-ups' drains. At ss_hot the kick fired into the held gates, its 40 mV decayed, and growth started from noise near 35 ns.
     - reliability, ``ready`` margin
     - The coupled gates are held at their bias, never at ``vdd``, until the common mode has settled, and the kick fires after their release.
     - ``device_voltage`` at ff_hot; ``ready_time`` at ss_hot, code 7, qscale 0.7
   * - tt, code 0, qscale 1: the loop started at full current and trimmed the tail behind a 10 ns filter, so the envelope rose to 1.41 V against a settled 1.115 V and rang near 25 ns. Wake overshoot was 26 to 55%, and 83.5% with 128 ns of settling at ss, 1.98 V, 0 C.
     - stability inside the ranges
     - The tail starts at a current set by the latched ``code`` and ``range`` and the loop raises or trims it from there. The loop is written down in the design notes.
     - ``loop_wake_overshoot`` and ``loop_wake_settling`` at every corner, both still in ``signoff/pending``; the crossings run once and recorded in the design notes
   * - ss_hot, code 7, qscale 0.7 with the core extracted with its wiring resistance: the kick's 38 mV decayed and ``ready`` never rose. At code 0 the core bench lost a quarter of its swing, from a met5 strap of 3 um over 157 um and gate fingers contacted at one end.
     - blocks ``ready_time`` and ``swing``
     - Full-width straps from the ports at the pairs, and gate fingers contacted at both ends.
     - the resistive configuration ``sialo_rc`` in CI, whose code-7 rows are still in ``signoff/pending``
   * - The extracted tank carried 268.8 fF of wiring on ``outp`` and 283.7 fF on ``outn``, and the coupled-gate buses ran 0.4 um apart for 147 um.
     - matching
     - Tank nodes routed as mirror images, with a ``vss`` shield between the coupled-gate buses.
     - the core bench's tank capacitance on each side, and its project row
   * - Sleep current was taken from power-up at code 0 only (2.780 uA at ff_hot), while after one wake it was 2.901 uA.
     - the row misses the state the product sleeps in
     - The sleep bench wakes the macro once, sleeps, then measures, at codes 0 and 7.
     - ``sleep_current``
   * - A ``range`` unit of 0.6 pF removes only 0.528 pF when off, so ss_hot, code 0 in the 2.4 GHz range came to 2.430 GHz, and 2.393 GHz after the wiring allowance and 20 fF of new wiring.
     - blocks the 2.4 GHz code-0 row
     - A ``range`` unit of about 0.7 pF a side.
     - the 2.4 GHz range's frequency rows
   * - The 2.4 GHz range runs at 2.85 to 2.93 GHz at ff_hot, code 0, while the buffer and divider were budgeted at 2.8 GHz at the slow corners only, and the flow constrained ``clk_div`` to 3.0 ns against a 2.73 ns period.
     - misses a budget
     - Buffer and divider budgeted at 3.0 GHz at ss_hot and ff_hot, a 2.4 GHz wake at ff_hot, code 0, and ``clk_div`` constrained to 2.6 ns.
     - ``divider_ratio`` at 3.0 GHz; the 2.4 GHz ready row at ff_hot, code 0; ``flow_setup`` and ``flow_hold``
   * - 2.4 GHz range, ff, 1.98 V, 0 C, code 0: R_p near 1.66 kohm allows about 0.48 mA of tail within 1.98 V, and at full current the swing passes the ceiling 0.3 ns after the kick. One low start current fails ss_hot, code 7, qscale 0.7 (0.14 V).
     - reliability, blocks the loop rows
     - A start current set by the latched ``code`` and ``range``, and a loop that raises the tail quickly where the swing is low.
     - ``device_voltage`` at ff_hot and at 0 C in both ranges (pending, set now by the divider, buffer and detector); the loop rows
   * - ss_cold, code 7: the common mode falls about 1.0 V only once the tail conducts, so a coupled gate released earlier is pulled down with it and recovers through its bias resistor in 30 to 75 ns, which would put ``ready`` at 75 to 120 ns.
     - blocks ``ready_time``
     - The gates are driven to their bias until the common mode has settled, then released, then the kick fires.
     - ``ready_time`` at ss_cold and ss_hot, code 7, qscale 0.7
   * - Resistive extraction was only a recorded run outside CI, so CI would pass a drawing that lost 3.6% of frequency to its wiring again.
     - reliability
     - One resistive configuration runs in CI.
     - the rows of ``sialo_rc``
   * - fs, 1.62 V, 100 C, passives high, code 7, qscale 0.7 on the extracted core: swing 0.685 V and ``ready`` at 56.3 ns, both worse than any locked corner, because the slow PMOS pair sets the common mode and headroom.
     - margin on ``swing`` and ``ready_time``
     - A fifth locked corner, fs_hot.
     - every row that runs at every corner, and the core's row

Stop gate, model files and sleep current
----------------------------------------

These faults were found in runs of the macro and its model, not in a reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - tt, code 0, ``en`` falling in the low phase of ``clk_div`` with ``iref`` falling too: 5 of 9 stops left ``clk_div`` and ``run`` high, the macro awake.
     - sleep current
     - Tail released on ``run``, not ``en``; the time-out also clears the stop gate's slave.
     - ``stop_held`` and ``stop_held_slow``, reference off and held
   * - The committed model corner files, which a chip team includes, were 2.05 to 3.01% off the transistors, because the model bench compared only the file that it had just written.
     - blocks the model's use
     - The bench also compares the committed file of its corner; the files are written again.
     - ``model_corner_files``
   * - ff_hot, code 0, ``range`` high: sleep current 5.472 uA against 5 uA, because the detector's slice switches, PMOS at l 0.15, sit off with ``vdd`` across them.
     - misses the sleep row's limit
     - Slice and boost switches at l 0.18.
     - ``sleep_current_range1``
