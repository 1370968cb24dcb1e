SIALO datasheet
===============

SIALO is a 2 GHz LC oscillator hard macro in SKY130 at 1.8 V. It is the clock source of
a processor that gates its PLL off between bursts of work. When ``en`` rises it starts
from sleep, and it raises ``ready`` once its divided clock ``clk_div`` (the tank
frequency divided by 8) runs without a missing edge, within 100 ns at every corner. A
3-bit code sets the frequency within one of two ranges (2.0 GHz and 2.4 GHz) that
``range`` selects, and a test block counts divided edges against a 100 MHz
tester clock, so that a production tester reads a count in place of probing a 2 GHz pin.

Design
------

A complementary cross-coupled core drives a tank made of an off-core spiral and a 3-bit
binary MIM bank. The PMOS pair is cross-coupled directly and sets the tank's common
mode. The NMOS pair's gates are coupled from the opposite tank node through MIM and are
biased on their own, so that the NMOS gate-source voltage is not stacked with the PMOS
one across the 1.62 V supply. The tail starts at a current set by the latched
``code`` and ``range``, near the most that the tank's highest resistance at that code
takes without leaving the current-limited region, and an amplitude loop from the peak
detector raises or trims it from there, so the swing stays above 0.6 V at the lowest Q
and below the current-limited ceiling at the highest. A ``range`` unit of about 0.7 pF a
side in the bank is on in the 2.0 GHz range and off in the 2.4 GHz range.

When ``en`` rises, a one-shot charges the tail mirror to the start current and drives
the coupled NMOS gates to their bias while the tank's common mode falls from ``vdd``.
The gates are then released, and a kick unbalances the tank so that oscillation grows
from a known amplitude. A
differential-to-CMOS buffer drives a TSPC divide-by-eight. A peak detector, whose
StrongARM comparator is clocked by ``clk_div``, raises ``ready`` once the amplitude has
held above its threshold for four divided periods. Because the comparator runs on
``clk_div``, ``ready`` can't rise before the divider runs.

::

            iref   en  code[2:0]  range
              |     |     |          |
      +-------v-----v-----v----------v-------------------+
      | sialo_core (drawn)                                |
      |   sialo_gm: PMOS pair, MIM-coupled NMOS pair,     |
      |             NMOS tail mirror, fast start, gating  |<-- amplitude trim
      |   sialo_bank: 3-bit binary MIM bank, range unit   |    from sialo_detector
      +-------+-------------------------+-----------------+
              | outp              outn  |
              +---[ spiral, 4.51 nH ]---+     (outside the drawn core)
              |                         |
   sialo_kick +                         +--> sialo_buffer --> sialo_divider (TSPC /8) --> clk_div
              |                         |                              |
              +-------------------------+--> sialo_detector <---------+  --> ready
                                             (peak detector, comparator, four-period
                                              qualifier, ready latch, amplitude loop)

   sialo_test: clk_ref, test, gate_long, clk_div, ready -> count, done, sdo, sdo_valid

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``iref``
     - input
     - reference current into the macro, 100 uA nominal
   * - ``en``
     - input
     - 1 runs, 0 sleeps
   * - ``code0``, ``code1``, ``code2``
     - input
     - bank code, 0 is the highest frequency; latched while the macro runs, so a change
       takes effect at the next wake
   * - ``range``
     - input
     - 0 for the 2.0 GHz range, 1 for the 2.4 GHz range; latched like the code
   * - ``outp``, ``outn``
     - inout
     - tank nodes, to the spiral terminals
   * - ``clk_div``
     - output
     - tank frequency divided by 8, held low in sleep
   * - ``ready``
     - output
     - high once the clock is clean, cleared at once by ``en`` low

The test logic, ``sialo_test``, is synthesised with the chip's logic.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - ``clk_ref``
     - input
     - 100 MHz tester clock
   * - ``test``
     - input
     - 1 runs one count, 0 holds the logic in reset
   * - ``gate_long``
     - input
     - 0 gates over 8 ``clk_ref`` periods, 1 over 1024; sampled when the gate opens
   * - ``clk_div``, ``ready``
     - input
     - from the macro
   * - ``count[11:0]``
     - output
     - last count, saturating at 4095
   * - ``done``
     - output
     - count valid, until ``test`` falls
   * - ``sdo``, ``sdo_valid``
     - output
     - serial count, MSB first, one bit per ``clk_ref`` period while ``sdo_valid`` is high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 100 C
   * - Reference current
     - 100 uA into ``iref``, which must be there when ``en`` rises; any delay of the
       reference delays ``ready``. It may be off in sleep; see the stop timing for when
       it may fall
   * - Tank spiral
     - four turns on met5 (W 20 um, S 2 um, inner 120 um, outer 292 um), 4.51 nH, 4.35 ohm
       at 27 C and nominal met5, Q 13.0 at 2 GHz
   * - ``clk_div`` and ``ready`` loads
     - one sky130_fd_sc_hd__inv_1 each
   * - Input drive
     - 50 ohm source, 100 ps edges

Every figure is measured at five corners, each with the spiral at its computed Q
(``qscale`` 1) and at a Q 30% lower (``qscale`` 0.7, the series resistance divided by
0.7), because the closed-form spiral expressions bound Q from above.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 15 40

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives and met5
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - nominal
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high resistance and capacitance (the headroom corner)
   * - ss_hot
     - ss
     - 1.62 V
     - 100 C
     - high resistance and capacitance (the lowest Q and gm)
   * - ff_hot
     - ff
     - 1.98 V
     - 100 C
     - low resistance and capacitance (the highest frequency and leakage)
   * - fs_hot
     - fs
     - 1.62 V
     - 100 C
     - high resistance and capacitance (the slow PMOS pair sets the common mode)

Electrical characteristics
--------------------------

Each figure is the worst over the codes that its row names and both values of
``qscale``, from ``signoff run signoff/sialo.toml`` in the working tree at commit 21156d0,
the run that the README's results name, except where the notes below the table name
another run. Source: extracted means the drawn core as Magic extracts it, with the other
blocks as schematics; schematic means schematic blocks only.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 11 9

   * - Characteristic
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - fs_hot
     - Limit
     - Source
   * - Tank frequency, code 0
     - 2.232 GHz
     - 2.114 GHz
     - 2.089 GHz
     - 2.328 GHz
     - 2.092 GHz
     - 2.0 GHz at least
     - extracted
   * - Tank frequency, code 7
     - 1.733 GHz
     - 1.632 GHz
     - 1.621 GHz
     - 1.826 GHz
     - 1.623 GHz
     - 2.0 GHz at most
     - extracted
   * - Differential swing, peak, codes 0 and 7; none given at ss_hot and fs_hot, where the
       tune bench reads it during the amplitude loop's overshoot, so it overstates the settled
       swing there
     - 0.838 V
     - 0.720 V
     - none
     - 0.968 V
     - none
     - 0.6 V at least
     - extracted
   * - ``en`` to ``ready``
     - 47.7 ns
     - 66.5 ns
     - 84.3 ns
     - 40.0 ns
     - 80.1 ns
     - 100 ns at most
     - extracted
   * - Running current, 1.8 V, 27 C
     - 2.94 mA
     - 
     - 
     - 
     - 
     - 8 mA at most
     - extracted
   * - Sleep current, reference off, codes 0 and 7, and code 0 in the 2.4 GHz range
     - 
     - 
     - 
     - 3.34 and 3.71 uA
     - 
     - 5 uA at most
     - extracted
   * - Model frequency error, codes 0, 4 and 7, committed corner files
     - 0.370%
     - 0.373%
     - 0.437%
     - 0.443%
     - 
     - 1% at most
     - model
   * - Divider ratio at 3.0 GHz
     - 
     - 7.9993
     - 7.9998
     - 8.0022
     - 8.0001
     - 7.99 to 8.01
     - schematic
   * - Detector threshold, differential peak
     - 0.411 V
     - 0.368 V
     - 0.388 V
     - 0.464 V
     - 0.380 V
     - 0.48 V at most
     - schematic
   * - Threshold over the lowest clean swing
     - 2.52
     - 1.56
     - 1.83
     - 2.00
     - 2.48
     - 1.3 at least
     - schematic
   * - Phase noise at 1 MHz, estimate
     - -115.2 dBc/Hz
     - 
     - 
     - 
     - 
     - -110 dBc/Hz at most
     - extracted
   * - Highest device voltage, 100 C
     - 
     - 
     - 
     - 2.247 V
     - 
     - 1.98 V at most
     - extracted
   * - Highest device voltage, 0 C
     - 
     - 
     - 
     - 2.270 V
     - 
     - 1.98 V at most
     - extracted

The running current is judged at tt and the sleep current at ff_hot alone, as the
specification gives them. The sleep figures are from ``signoff sim signoff/sialo.toml
sleep --corner ff_hot`` after the detector's slice and boost switches were made l 0.18
(commit 5cec488), the model row is the committed corner files' error at qscale 1 from the
model bench runs that wrote them (commit 6d68fdc, see the model below), and the
device voltage at 0 C is from the clean-clone CI run at e44aaad. In that CI run the
divider ratio read 8.188 at ss_cold, so that row is open, like the two device-voltage
rows (see the open items). The 8-period count was within 0.863 counts of the count
predicted from the transistors' frequency at every corner in the same CI run (limit 1).
The divider is judged at 3.0 GHz, above the 2.4 GHz range, at ss_cold, ss_hot, fs_hot
and ff_hot.

Frequency and tuning
--------------------

The bank adds one unit (about 0.21 pF a side at tt) for each step of ``code``, with the
designed binary weights, so the frequency falls by 3 to 5% a step. Codes 0 to 7 span
2.0 GHz at every corner with either Q, and 2.0 GHz lies at or above code 4 at every
corner. ``code`` is latched while the macro runs,
because a step of the bank while running would raise the swing for a few cycles, so a
new code takes effect at the next wake.

With ``range`` high the bank's range unit is off and the tank loses about 0.6 pF a side,
so codes 0 to 7 span 2.4 GHz instead. The extracted core gave these figures in that
range (``signoff run signoff/sialo.toml``, commit 21156d0):

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner, code, qscale
     - Value
     - Limit
   * - Frequency at code 0
     - ss_cold, ss_hot, fs_hot, 0, 0.7
     - 2.519, 2.484, 2.498 GHz
     - 2.4 GHz at least
   * - Frequency at code 7
     - ff_hot, 7, 1
     - 1.999 GHz
     - 2.4 GHz at most
   * - Differential swing
     - ss_hot, 7, 0.7
     - none given: the tune bench reads it during the amplitude loop's overshoot, so it
       overstates the settled swing
     - 0.6 V at least
   * - Enable to ready, no missed edge
     - ss_hot, 7, 0.7 and ff_hot, 0, 1
     - 79.2 and 39.6 ns
     - 100 ns at most

Tank frequency in GHz, whole macro, extracted core, qscale 1, from the model bench's
transistor runs (``signoff sim signoff/sialo.toml model --corner CORNER --at qscale=1``,
commit 6d68fdc); the other codes of the present design have not been run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 4
     - Code 7
   * - tt
     - 2.237
     - 1.904
     - 1.732
   * - ss_cold
     - 2.122
     - 1.797
     - 1.632
   * - ss_hot
     - 2.115
     - 1.788
     - 1.622
   * - ff_hot
     - 2.330
     - 1.999
     - 1.826

Wake and stop timing
--------------------

``code`` and ``range`` must be set, and ``iref`` must be at 100 uA, before ``en`` rises.
When ``en`` rises, a one-shot charges the tail mirror to the start current that the
latched ``code`` and ``range`` set and drives the coupled NMOS gates to their bias while
the tank's common mode falls. The gates are then released, and the kick fires about
17.6 ns after ``en`` at tt (24.5 ns at the slow corners and 13.7 ns at ff_hot, from the
model bench runs at commit 6d68fdc). The tank grows from the kick's amplitude, the
divider starts once the buffer sees enough swing, and the detector's comparator,
clocked by ``clk_div``, compares the held peak with the threshold. ``ready`` rises after
four divided periods above the threshold. The amplitude loop raises or trims the tail
from the start current toward its target swing.

The wake figures are from ``signoff run signoff/sialo.toml`` in the working tree at
commit 21156d0, each the worst over codes 0 and 7 and qscale 1 and 0.7:

.. list-table::
   :header-rows: 1
   :widths: 35 10 10 10 10 10 15

   * - Wake figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - fs_hot
     - Limit
   * - ``en`` to ``ready``
     - 47.7 ns
     - 66.5 ns
     - 84.3 ns
     - 40.0 ns
     - 80.1 ns
     - 100 ns
   * - ``en`` to 90% of the steady amplitude
     - 34.9 ns
     - 
     - 
     - 
     - 
     - 50 ns at tt
   * - Divided edges missed in the 16 after ``ready``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Envelope settled within 5%, after ``en``
     - 69.7 ns
     - 84.0 ns
     - 101.4 ns
     - 66.6 ns
     - 97.2 ns
     - 60 ns
   * - Envelope overshoot after a wake
     - 18.8%
     - 24.8%
     - 33.9%
     - 23.3%
     - 39.8%
     - 20%
   * - Envelope overshoot after a 20% step of ``iref``
     - 5.6%
     - 2.7%
     - 1.7%
     - 3.5%
     - 2.4%
     - 20%
   * - Envelope settled within 5% after the step
     - 12.3 ns
     - 0 ns
     - 0 ns
     - 0 ns
     - 0 ns
     - 40 ns

A divided period counts as missed when it differs from eight mean tank periods by more
than half a tank period. Under mismatch (eight fixed seeds at tt, code 7, qscale 0.7),
``ready`` rose within 48.8 ns with no missed edge in the same run. The two loop rows
after a wake, settling within 60 ns and overshoot under 20%, are not met at most
corners (see the open items). These figures come from the circuits before the stop and
sleep repairs of commits e8a0cab and 5cec488. At ss_hot, code 7, qscale 0.7 those
repairs moved ``ready`` from 84.3 to 84.6 ns and the settling from 101.4 to 102.3 ns
(``signoff sim signoff/sialo.toml wake --corner ss_hot`` on the circuits of aa6b342 and
5cec488).

When ``en`` falls, ``ready`` falls at once. The stop gate samples ``en`` at the end of
each ``clk_div`` high phase, so ``clk_div`` finishes a pulse that is under way, or gives
one more whole pulse when ``en`` falls in its low phase, and is then held low. Only then
does ``run`` fall and release the tail and the bias. The kick re-arms, and the coupled
gates are released, on ``run_late``, which follows ``run`` by at least 10 ns, so that the
tank has rung down first. A wake may come before ``run_late`` has fallen: in the stop
bench every wake after 20 to 30 ns of sleep raised ``ready``.

A time-out clears the stop gate 10.7 ns (ff_hot) to 19.6 ns (ss_cold) after ``en``
falls, so the macro goes to sleep even where its clock path has stopped. That happens
when ``iref`` falls with ``en``: the buffer loses its bias within 2 ns, so
``clk_div``'s last pulse lasts until the time-out or, with ``en`` falling in the low
phase, never comes, and ``ready`` can then fall up to 0.72 ns after the last ``clk_div``
edge. Where the last pulse matters, ``iref`` must stay at 100 uA for 10 ns after ``en``
falls.

The stop bench stops the macro at eight phases spread evenly across a divided period,
each placed from the ``clk_div`` edges of its own wake. The figures below are from
``signoff sim signoff/sialo.toml stop --corner CORNER --at iref_held=0,1`` on the circuits
of commit e8a0cab (code 0, qscale 1, and code 7, qscale 0.7 at ss_hot), with ``iref`` held
at 100 uA unless the row says otherwise:

.. list-table::
   :header-rows: 1
   :widths: 42 11 11 11 11 14

   * - Stop figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - Limit
   * - Shortest ``clk_div`` high pulse, share of a period
     - 0.513
     - 0.517
     - 0.513
     - 0.517
     - 0.45 at least
   * - Lead of ``ready``'s fall on the last ``clk_div`` edge
     - 0.37 ns
     - 0.36 ns
     - 0.38 ns
     - 0.53 ns
     - 0 at least
   * - Stops that leave ``clk_div`` or ``run`` high
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Same, ``iref`` falling with ``en``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Widest gap between the eight stop phases, share of a period
     - 0.126
     - 0.125
     - 0.126
     - 0.126
     - 0.25 at most
   * - ``en`` to the fall of ``run``, latest
     - 4.1 ns
     - 4.5 ns
     - 3.9 ns
     - 5.7 ns
     - 
   * - Same, ``iref`` falling with ``en``
     - 13.9 ns
     - 19.6 ns
     - 10.7 ns
     - 19.5 ns
     - 
   * - ``run`` to ``run_late`` at sleep entry
     - 14.3 ns
     - 19.0 ns
     - 11.7 ns
     - 16.9 ns
     - 10 ns at least
   * - Code steps that reach the bank while running
     - 0
     - 0
     - 0
     - 0
     - 0

At ss_hot only the two rows of stopped stops and the phase gap are project rows; the
others there are printed by the same runs.

Test mode
---------

With ``test`` high and ``ready`` high, the test logic opens a gate of 8 ``clk_ref`` periods
(``gate_long`` low) or 1024 (``gate_long`` high), counts ``clk_div`` rising edges while it
is open, and shifts the count out. ``gate_long`` is sampled when the gate opens, so a
change during a count takes effect at the next one. One measurement runs for each rise
of ``test``. The count is the gate time times the divided frequency, within 1, because
the gate reaches the ``clk_div`` domain through a two-flop synchroniser at each edge.
At 2.23 GHz (tt, code 0) the short gate gives about 22 and the long gate about 2860.
The count saturates at 4095.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Event, ``clk_ref`` at 100 MHz
     - Time
   * - ``test`` rising (``ready`` high) to the gate opening
     - 4 to 5 ``clk_ref`` periods
   * - Gate
     - 8 or 1024 ``clk_ref`` periods
   * - Gate closing to ``done``
     - 3 or 4 ``clk_ref`` periods, by the phase of ``clk_div`` when the gate closes
   * - ``done`` to the end of ``sdo_valid``
     - 12 ``clk_ref`` periods
   * - ``test`` rising to ``done``, short and long gate
     - 15 to 17 and 1031 to 1033 ``clk_ref`` periods

``count`` and ``done`` are set on the same ``clk_ref`` rising edge, and ``sdo_valid`` rises
with them, carrying bit 11 on ``sdo``. Each later rising edge of ``clk_ref`` shifts the
next bit out, MSB first, so bit 11 - k is on ``sdo`` in the k-th period after ``done``. A
tester samples ``sdo`` on the falling edge of ``clk_ref``. ``count`` and ``done`` hold
until ``test`` falls, which resets the logic.

If ``ready`` falls while the gate is open or the count is pending, the measurement is
abandoned and ``done`` stays low until ``test`` falls and rises again. ``test`` low
resets every register, with ``clk_div`` stopped too, because the ``clk_div`` domain is
reset asynchronously and released synchronously.

The timing above was read from a scratch Icarus testbench of ``rtl/sialo_test.sv`` (not
kept) with a 3.49 ns ``clk_div``, at commit ff1ac0e. The logic bench (``signoff sim
signoff/sialo.toml logic``) checks both gates,
the shift-out, ``ready`` and ``test`` dropped mid-count and ``gate_long`` changed
mid-count against the model at the ss_hot and ff_hot parameters, codes 0 and 7, and a
reset with ``clk_div`` stopped. In ``signoff run signoff/sialo.toml`` at commit 21156d0 it
gave 0 failures and 0 unknown outputs.

Model
-----

``model/sialo_model.sv`` is a real-number model of the macro for chip simulation. It runs
in Icarus (``iverilog -g2012``) and in Verilator with ``--timing``. It has the macro's
ports, with ``iref`` a real input in amperes and ``outp`` and ``outn`` real outputs in
volts, and it holds the tank frequency of the latched code in ``frequency`` (Hz), which a
testbench can read hierarchically. When ``en`` rises the model latches the code and sets

::

    f = (1 / 2 pi) sqrt(2 / (L (C0 + code dC)) - (R / L)^2)

with code = 4 ``code2`` + 2 ``code1`` + ``code0``. After the bias delay, and once ``iref`` is
at least 50 uA, the differential envelope starts at the kick amplitude and grows at the
rate (G_neg - 1/R_p) / (2 C_diff), with C_diff = (C0 + code dC) / 2 and
R_p = L / (R C_diff), up to the held amplitude. ``clk_div`` runs at f/8 from the first
divided edge after the envelope passes the threshold, and ``ready`` rises four divided
periods later. ``en`` low drops ``ready`` at once, lets ``clk_div`` finish its high phase,
or gives one more whole pulse when ``en`` falls in its low phase, and holds it low, and the
envelope rings down with the time constant 2 R_p C_diff. The
tank nodes sit at 1.8 V in sleep and swing about 1.1 V while running.

The model stops the simulation with ``$fatal`` and a message on a zero or negative
inductance, capacitance, kick or held amplitude, a negative unit capacitance, resistance
or bias delay, a code bit that is unknown when ``en`` rises, and a tank that can't
oscillate at the latched code (2/(L C) <= (R/L)^2, or G_neg <= 1/R_p).

A corner's parameters are included from its corner file inside the parameter list:

::

    sialo_model #(
    `include "model/corners/tt.svh"
    ) oscillator (
      .vdd(vdd), .vss(vss), .iref(iref), .en(en),
      .code0(code[0]), .code1(code[1]), .code2(code[2]),
      .outp(outp), .outn(outn), .clk_div(clk_div), .ready(ready)
    );

The model bench (``benches/model.py``) writes each corner file at qscale 1 from block
simulations at that corner, and ``make model-corner RUN=DIR`` copies one into
``model/corners``. The first line of each file names its run.

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Parameter
     - Unit
     - Taken by the model bench from
   * - ``inductance``
     - H
     - ``spiral/spiral.py``, terminal to terminal
   * - ``series_resistance``
     - ohm
     - ``spiral/spiral.py`` at the corner's met5 sheet resistance, the run temperature and
       ``qscale``
   * - ``capacitance``
     - F
     - each tank node at code 0, every load included, from a sine of the held amplitude
       driven across the tank nodes with the spiral's series branch removed and the tail
       at its running bias
   * - ``unit_capacitance``
     - F
     - the same drive at code 1, less code 0
   * - ``negative_conductance``
     - S
     - minus the differential conductance at 2.2 GHz at the DC operating point, code 0,
       tail at its full start-up current
   * - ``bias_delay``
     - ns
     - ``en`` to the kick, from the transistor tank at code 0
   * - ``kick_amplitude``
     - V
     - differential peak of the first tank period after the kick, same run
   * - ``held_amplitude``
     - V
     - mean differential peak over the last 20 periods, averaged over codes 0, 4 and 7
   * - ``threshold``
     - V
     - the detector's designed 0.41 V, which sets only the model's ``ready`` time

The corner files at qscale 1 hold these values, each from the model bench run that its
first line names (``signoff sim signoff/sialo.toml model --corner CORNER --at qscale=1``
at commit 6d68fdc):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - L (nH)
     - 4.512
     - 4.512
     - 4.512
     - 4.512
   * - R (ohm)
     - 4.305
     - 4.527
     - 6.284
     - 4.320
   * - C0 (pF)
     - 2.2177
     - 2.4604
     - 2.4622
     - 2.0415
   * - dC (pF)
     - 0.2142
     - 0.2441
     - 0.2433
     - 0.1864
   * - G_neg (mS)
     - 10.22
     - 8.83
     - 7.92
     - 9.78
   * - bias delay (ns)
     - 17.63
     - 24.45
     - 24.56
     - 13.69
   * - kick (V)
     - 0.072
     - 0.063
     - 0.0007
     - 0.076
   * - held amplitude (V)
     - 0.843
     - 0.722
     - 0.773
     - 0.999
   * - threshold (V)
     - 0.41
     - 0.41
     - 0.41
     - 0.41

Against the whole macro's tank frequency at codes 0, 4 and 7 in the same runs, the
committed files' worst error is 0.370% at tt, 0.373% at ss_cold, 0.437% at ss_hot and
0.443% at ff_hot, each at code 0 (limit 1%). CI holds each committed file to the
transistors of its own run at these four corners. The model's start-up is faster than
the transistors' (the envelope and ``ready`` are first-order estimates), so a chip
simulation that depends on the wake time should use the electrical characteristics
above.

Phase noise
-----------

The phase noise is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. The noise bench (``benches/noise.py``) settles the
macro at code 0 in a transient, holds the amplitude loop's trim current at its mean for
the small-signal runs, takes the tank's frequency, capacitance and loss resistance from AC
sweeps and the noise current across the tank from ``.noise``, and applies Leeson's
expression L = 10 log10(2 F k T / Ps (1 + (f0 / (2 Q df))^2)) in the form given in
"Oscillator Phase Noise: A Tutorial" (Lee and Hajimiri), without its flicker term. It
leaves out cyclostationary noise, flicker up-conversion, the tail's noise near 2 f0,
AM-to-PM conversion, and the noise of the supply, ``iref``, the buffer and the divider.

At tt, code 0, ``signoff run signoff/sialo.toml`` in the working tree at commit 21156d0
gave an estimate of -115.2 dBc/Hz at 1 MHz, the higher of qscale 1 and 0.7 (limit
-110 dBc/Hz). That run kept no breakdown into frequency, Q, carrier power and noise
factor, and the breakdown of the earlier design is withdrawn.

Layout
------

The drawn core (``sialo_core``: the cross-coupled pairs, the tail mirror, the start
drivers and the bank with its range unit) covers 38178 um2, drawn in Magic from the
kit's device generators by ``layout/sialo_core.tcl``. The cross-coupled pairs are unit
devices in cross-quads with 3 um gate fingers, the tail reference is the centre finger of
a cell like the slices with dummies, and the bank's units, the range unit's three
included, are placed in a common-centroid array with dummies. The tank pins ``outp`` and
``outn`` sit at the pairs on full-width met5 straps, the two tank nodes are routed as
mirror images, and each coupled-gate bus runs between ``vss`` shields. The other pins
are on met4. The spiral, kick, buffer, divider and detector are outside the drawn core
and are simulated as schematics. The core passes KLayout's and Magic's DRC and LVS
against its schematic, its own bench gave 2.091 GHz at code 0 at ss_hot, qscale 0.7, and
its two tank nodes carry 1512.2 and 1511.1 fF there (``signoff sim signoff/sialo_core.toml
core --corner ss_hot``, commit 21156d0).

.. image:: sialo_core.png
   :alt: sialo_core layout

Open items
----------

These rows, and the crossings of the specification's ranges below, are not met. Each is
listed in ``signoff/pending`` with its best figure, and the design notes record the
attempts made. The two loop rows are the specification's locked rows; the divider,
device-voltage and resistive configuration's rows and the crossings are the project's
own. The figures are from ``signoff run`` at commit 21156d0 on the extracted core unless
the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Row
     - Worst figure
     - Cause
   * - Envelope overshoot after a wake
     - 39.8% at fs_hot, code 7, qscale 0.7 (limit 20%)
     - the start current sits under what the drawn tank needs at the slow corners, and the
       loop's integrator winds up while the tank grows
   * - Envelope settling after a wake
     - 101.4 ns at ss_hot, code 7, qscale 0.7 (limit 60 ns)
     - the loop rings near 35 ns with a small phase margin
   * - Divider ratio at 3.0 GHz
     - 8.251 periods at ss_cold (divider bench on the circuits of 7903c19, 8.188 in the
       clean-clone CI run at e44aaad; limit 7.99 to 8.01)
     - not traced yet; the clock path has little margin at ss_cold and 3.0 GHz
   * - Highest device voltage at ff_hot, both ranges
     - 2.258 V at 100 C and 2.335 V at 0 C, and 2.252 and 2.319 V in the 2.4 GHz range,
       all at code 0 (clean-clone CI run at a792b22; limit 1.98 V)
     - inner nodes of the divider's stop gate, the detector's comparator and the buffer,
       which clock edges couple 0.2 to 0.3 V past a rail
   * - Wake and tune with the core's wiring resistance (``sialo_rc``)
     - no ``ready`` and a dead tank at ss_hot, code 7, qscale 0.7
     - the pairs' and switches' terminal resistance leaves too little gain at the start
       current
   * - Amplitude loop at the crossings (run once outside CI)
     - settling 66.8 ns at ss, 1.98 V, 0 C; 43.6% and 102.8 ns at ss with low passives;
       ``ready`` at 85.0 ns and 101.8 ns of settling at sf, 1.62 V, 100 C
     - the same start and loop margins as the two loop rows
   * - Amplitude loop at ff, 1.98 V, 0 C with low passives
     - not run by the project; a run reported against this crossing found the envelope
       ringing for over 200 ns and dipping well below its settled swing after ``ready``
     - the loop rows are missed there by much more than at the corners
