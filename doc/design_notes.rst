Design notes
============

Each entry is a failure met while the first circuit was built, with its cause and the
fix that went in. Runs named here are ``signoff sim signoff/sialo.toml BENCH --corner
CORNER`` unless a scratch deck is named.

Spiral temperature coefficient
------------------------------

The spiral's series resistor first carried ``tnom=27`` on its instance line, which
ngspice rejects. The resistor now takes ``tc1`` alone and uses the simulator's default
nominal temperature of 27 C, which is the temperature of the kit's met5 sheet
resistance in the corner table.

Late kick
---------

The kick's first RC delay, with a longer resistor, fired well after the tail current had
settled, and the start-up waited on it. The delay resistor was cut to l = 95 um, so the
kick fires 4.5 ns after ``en`` at tt (a copy of the wake deck at code 0 and qscale 1,
cut to 30 ns). The core can also start from its own small asymmetry before the kick
arrives (seen at about 5 ns in the core-only deck), so the kick sets a floor on the
start-up time rather than the start-up time itself.

Qualifier flops set at reset release
------------------------------------

In the first detector, the master latch of each qualifier flop was cleared to the
opposite sense of its slave. When the reset was released while ``clk_div`` was low,
the slave was open and all four flops read one, so ``ready`` rose 0.5 ns after the
kick, before any amplitude was qualified (a scratch deck of core, kick, spiral and
detector with an ideal 278 MHz ``clk_div`` at tt). The master's inverter is now a NAND
with the inverted reset, so reset stores zero in both latches, and ``ready`` rises 22 ns
after ``en`` in the same deck.

Off switch nodes pulled below ground at wake
--------------------------------------------

The bank held ``vcm`` at ground in sleep while the kick's clamps held the tank at
``vdd``. At wake the tank falls about 0.9 V to its running common mode, and the off
units' MIMs carried their switch nodes to -0.65 V, forward-biasing the switch junctions
and dragging ``vcm`` to -0.37 V, which recovered over tens of nanoseconds (stop bench,
tt). The hold device then saw 2.19 V from gate to source (stop bench, tt). ``vcm`` is
now held at ``vdd`` in sleep, so the same step lands the switch nodes near mid-supply.
Over the stop bench's runs at ff_hot, code 0, they stay between -0.12 and 1.82 V.

Stop bench reference run
------------------------

The stop bench's first reference run ended at 85 ns, too early for the ninth
``clk_div`` rise that it measured, and the failed measure voided every phase run. The
reference run now lasts 100 ns and takes the period from four divided periods.

Finger widths outside the model bins
------------------------------------

Some small devices were first drawn with several fingers, which gave a finger width that
no model bin of the kit covers. They are drawn with one finger, and the wide devices keep
fingers whose width falls inside a bin.

Buffer pair driven from the tank
--------------------------------

The buffer's input pair first took its gates straight from the tank. It needs a gate
bias above the tank's common mode at ss_cold, so its tail lost its headroom there. The
pair is now AC-coupled through 40 fF and biased through 12 kohm from a replica.

Buffer gates held at vdd in sleep
---------------------------------

Holding the coupled gates at ``vdd`` in sleep slowed the buffer's start after a wake.
Switches now short the coupling capacitors in sleep, so the gates follow the tank to
``vdd`` and never rise above it, and start from the tank's own level when ``run`` rises.

Clock pulse cut at the enable
-----------------------------

The divider's enable could arrive while the buffer output was high and cut the first
pulse short. The enable latch is now set only while the buffer output is low.

PMOS leakage at ff_hot
----------------------

The divider's PMOS devices that sit off with ``vdd`` across them in sleep leaked 97 nA
per micron of width at ff_hot with l = 0.15 um. They are l = 0.18 um, which leaks 2.9 nA
per micron, about 33 times less (an operating point of a 1 um PMOS held off at 1.98 V
and 100 C with the ff models). The sleep bench gives 2.53 uA at ff_hot.

Ready fell after the last clock edge
------------------------------------

The first stop gate was a latch on ``en``, so ``ready`` fell 1.32 ns after the last
``clk_div`` edge at tt in the stop bench. The gate is now a master-slave pair on the
falling edge of ``clk_div`` with a time-out, so ``clk_div`` stops low after a full high
phase and ``ready`` falls 0.35 ns before the last edge at tt (0.36 ns at ff_hot).

No start at ss_cold, code 7
---------------------------

At ss_cold (1.62 V, 0 C) the wake at code 7 gives ``ready`` only after 102 ns at
qscale 1 and never within 200 ns at qscale 0.7, and the tune run gives no swing there.
The kick leaves about 40 mV on the tank, which decays at qscale 0.7 and takes 80 ns to
grow at qscale 1. An operating point of the balanced core at that corner shows the cause:
the PMOS and NMOS pairs in series leave the tail mirror deep in triode, and the stack
passes 0.32 mA in place of the 4 mA that the mirror asks for. The pairs' transconductance
is then 2.5 mS (PMOS) and 3.0 mS (NMOS), which barely covers the code-7 tank loss. Once
the swing passes about 0.2 V the devices conduct harder and the tank grows in a few
periods, so the core has a hard start at this corner alone. The same operating point
with both pairs 2.5 times wider gives 5.6 and 6.7 mS. Wider pairs with the fixed MIM cut
by the capacitance they add, so that the frequency plan holds, are the fix for the next
round of corners. The rows stay in ``signoff/pending``.

Device voltage at ff_hot
------------------------

At ff_hot, code 0, the tank is voltage-limited and each tank node swings above the 1.98
V supply. In the stop bench there, a tank node reaches 2.10 V above ground in steady
running, and 2.14 V about 0.8 ns after ``en`` falls. The NMOS pair sees that voltage
from drain to source and body, so the row ``device_voltage`` misses there, while it
holds at tt (1.91 V). Limiting the amplitude below the supply at the fast corner, and
ending the swing more gently at sleep entry, are open. The row is in
``signoff/pending``.

Headroom of the changed core at ss_cold
---------------------------------------

The NMOS pair's gates are now coupled from the opposite tank node through MIM and biased
from their own ``iref``-derived branch, so only the PMOS gate-source voltage and the tail
share the supply. The operating point and small-signal loop gain of the core at full
tail current, at ss_cold, code 7, qscale 0.7 (``signoff sim signoff/once/core_op.toml
core_op --corner ss_cold --at code=7 --at qscale=0.7``, schematic, with the detector held
in reset so that the loop draws no trim) give a tail current of 3.93 mA, a tail
drain-source voltage of 0.181 V against 0.125 V of saturation voltage (56 mV to spare),
a common mode of 0.495 V, an NMOS gm of 14.4 mS and a PMOS gm of 11.5 mS per device. At
the tank's zero-susceptance frequency of 1.700 GHz the pair's conductance is -10.3 mS
against the tank's 3.20 mS (312 ohm), a small-signal loop gain of 3.22.

Amplitude loop in a limit cycle at ss_cold
------------------------------------------

On the extracted core with the first amplitude loop, the wake at ss_cold never settled:
the envelope swung between about 0.65 and 1.08 V with a period near 8 ns to the end of
the run, so the wake settling was 85 to 128 ns and the step settling up to 69 ns
(``signoff sim signoff/sialo.toml wake --corner ss_cold``). The loop's pair works in weak
inversion and steers all of its current over about 0.1 V of held peak, so the loop's gain
is high, and its only poles were the trim node (about 1 pF of tail-mirror gate) and the
hold's droop of about 0.1 V/ns. The held peak now reaches the pair through 100 kohm and
0.1 pF, a 10 ns pole, and that filter is set to the target until the kick. Scratch copies
of the wake runs at ss_cold with the filter settled after a wake in 45.9 to 53.5 ns, and
after the step of ``iref`` in 8.0 to 9.3 ns. With a 20 ns filter (200 kohm) the filter's
start at the target, where the pair passes 30 uA into trim, held back the tail for longer,
and ``ready`` came at 56 ns at ss_cold, code 7, qscale 1 in place of 38 ns.

Amplitude overshoot at wake
---------------------------

At wake the fast start holds the coupled NMOS gates at ``vdd`` until ``pulse_b`` ends,
about 8 ns after ``run`` at tt. Until then the PMOS pair alone barely covers the tank loss
at tt and the slow corners, so the kick's 60 mV decays. When the gates are released the
full-current tail grows the tank from 0.1 V to 1.4 V in about 2 ns, while the loop can
move the trim node only by about 0.05 V/ns. The envelope therefore reaches the
full-current amplitude, 1.4 to 1.7 V, against a settled 0.8 to 1.1 V, and the wake
overshoot was 44.9% at tt, code 0, qscale 1 (``signoff sim signoff/sialo.toml wake
--corner tt``), 31 to 46% at ss_cold, 23 to 33% at ss_hot and 3 to 23% at ff_hot, where
the PMOS pair alone starts the tank while the gates are held. Attempts, each on a scratch
copy of the wake run at tt, code 0, qscale 1, on the extracted core:

1. The target ramped from the ready threshold with an 8 ns time constant (40 kohm and
   0.2 pF between the two divider taps): 40.6%, since the trim node is too slow to follow
   a 2 ns rise whatever the target.
2. The droop of the hold, the replica and the target doubled (20 uA sinks): 43.0%, with
   the settling cut from 35.2 to 27.8 ns.
3. The trim mirror three times as strong (540 uA), with the droop doubled or four times:
   the loop cut the tail off, the tank died and restarted every 14 ns. The same happened
   with twice the trim and the ramp of the first attempt, with and without 1 kohm of
   degeneration in the loop pair, and with twice the trim behind the filter above.
4. The filter above, as built: 26.3% at tt, and 49.7 to 54.6% at ss_cold in scratch copies.
5. The filter with the pair's balanced current sunk whole (a 50 uA sink): 30.0% at tt,
   but the settled swing rose from 1.11 to 1.36 V at tt, which would take the tank nodes
   past the device-voltage limit at ff_hot.

A loop fast enough to stop a 2 ns rise would need a trim node far smaller than the tail
mirror's gate, and a lower full current would cut the loop gain at ss_cold below the 3
recorded in "Headroom of the changed core at ss_cold". The row stays in
``signoff/pending`` with its figure from the last run.

Stop bench on the extracted core
--------------------------------

The stop bench's save list named the schematic's nets, and the extracted core's nets have
other names, so ``stop.py`` found none of the core's nets and no stop figure was made
(``signoff sim signoff/sialo.toml stop --corner ff_hot``). The deck now saves every node,
and ``stop.py`` takes its devices from the netlist that was simulated, the run's
``run.sp`` with the extracted core, skipping the kit's model files and keeping the first
definition of a subcircuit as ngspice does. The same run at code 7 stopped with fewer
than three divided periods after ``ready`` in the first wake, since ``ready`` comes later
on the extracted core (about 34 ns at ss_cold, code 0). Each wake now lasts 48 ns in place
of 34 ns. The deck's phase steps were an eighth of a divided period at the schematic's
2.39 GHz; the extracted core runs at 2.29 GHz at tt and 2.17 GHz at ss_cold, where the
eight phases would have covered only about 91% of the period. The steps now follow the
tune bench at tt on the extracted core, and the widest gap at ss_cold is 0.243 periods
(``signoff sim signoff/sialo.toml stop --corner ss_cold``).

Qualifier stack pulled below ground at reset
--------------------------------------------

The four-input NAND of the qualifier has three inner nodes in its NMOS stack. At sleep
entry the reset drops all four flop outputs together, the stack's devices all turn off,
and the gates' edges coupled the floating inner nodes to -0.43 V, which put 2.23 V across
the top device at tt (``signoff sim signoff/sialo.toml stop --corner tt``). Three minimum
NMOS now hold the inner nodes at ground while the reset is high.

Time step of the long benches
-----------------------------

The extracted core holds 244 transistors in place of the schematic's multi-finger
devices, and a 200 ns wake took 274 s at a 5 ps step. The wake and count benches now run
at 10 ps, 40 points a period at the fastest tank. A 10 ps copy of the wake run at tt,
code 0, qscale 1 moved ``ready`` from 26.661 to 26.688 ns, the settled swing from 1.1149
to 1.1142 V and the wake overshoot from 44.05 to 44.93%, in 174 s. A 10 ps copy of the
count run at tt, code 0, qscale 1 moved the tank frequency from 2.2928 to 2.2899 GHz and
the count error from 0.072 to 0.101 counts; the count is judged against the frequency of
the same run. The tune bench, which gives the frequency rows, stays at 5 ps.

Count run too short on the extracted core
-----------------------------------------

The count bench ran for 190 ns, and ``done`` comes about 149 ns after ``ready``. On the
extracted core ``ready`` came 33.9 ns after ``en`` at ss_hot, code 0, qscale 0.7, so
``done`` fell past the end of the run and the row had no figure there (``signoff sim
signoff/sialo.toml count --corner ss_hot``). The run now lasts 220 ns.

Crossings of the ranges
-----------------------

Run once outside CI on the extracted core with the amplitude loop's filter, at the
corners of ``signoff/once/crossings.toml``: ``signoff sim signoff/once/crossings.toml
BENCH --corner NAME`` for the tune, threshold and divider benches, and for the wake bench
with ``--samples 0``. Each figure is the worst over codes 0 and 7 and qscale 1 and 0.7.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing
     - Frequency, code 0 / code 7
     - Enable to ready
     - Wake overshoot / settling
     - Step overshoot / settling
     - Threshold, margin / ceiling
     - Divider ratio
   * - ss, 1.98 V, 0 C
     - 0.923 V
     - 2.185 / 1.659 GHz
     - 37.8 ns
     - 83.5% / 127.8 ns
     - 20.5% / 41.8 ns
     - 2.83 / 0.418 V
     - 7.9998
   * - ff, 1.62 V, 100 C
     - 0.907 V
     - 2.376 / 1.844 GHz
     - 29.1 ns
     - 27.0% / 34.5 ns
     - 3.7% / 0.6 ns
     - 2.78 / 0.412 V
     - 8.0000
   * - ff, 1.8 V, 27 C, passives high
     - 0.830 V
     - 2.187 / 1.655 GHz
     - 32.8 ns
     - 55.0% / 51.0 ns
     - 6.9% / 9.5 ns
     - 2.69 / 0.397 V
     - 7.9999
   * - ss, 1.8 V, 27 C, passives low
     - 1.053 V
     - 2.388 / 1.854 GHz
     - 30.5 ns
     - 42.5% / 87.4 ns
     - 5.0% / 0 ns
     - 2.48 / 0.416 V
     - 8.0000

Every block works at every crossing, and every locked row holds there. The amplitude loop
misses its own rows at two of them. At ss, 1.98 V, 0 C the higher supply raises both the
full-current amplitude and the loop's gain, and the envelope rings with a period near
20 ns, settling only after 65 to 128 ns; the step of ``iref`` at code 0, qscale 1 gives
20.5% and 41.8 ns. At ss with the passives low the envelope at code 7 settles after 64 to
87 ns. Two scratch attempts at that first corner, code 0, qscale 0.7, damped the ringing
but slowed the start: a 0.3 pF filter capacitor (a 30 ns pole) settled within 5% by
99 ns, and the same capacitor behind 20 kohm (a lag-lead with its zero near 6 ns) by 77 ns
after a monotone fall, with ``ready`` at 79 ns for both. The lag-lead also gave ``ready``
at 76 ns at tt, code 7, qscale 1 and at 97 ns at ss_cold, code 7, qscale 0.7. The filter
starts each wake near ``vdd``, from sleep, and the target's 10 uA sink is its only path
down before the kick, so the loop trims the tail as soon as it is released; the larger
capacitor holds it there for longer. Joining the 0.1 pF filter to the emptied hold in place
of the target, so that the loop starts released, brought ``ready`` at ss_hot, code 7,
qscale 0.7 from 51.2 to 41.7 ns but stretched the wake settling to 62.1 ns at ss_cold,
code 0, qscale 1 and 69.7 ns at tt, code 7, qscale 1, past the 60 ns limit, since the
filter then reaches the target only some nanoseconds after the envelope has passed it.
Both crossings stay in ``signoff/pending``.

Device voltage on the extracted core
------------------------------------

Taken over every device of the five blocks, with the extracted core, the highest voltage
at ff_hot was 2.37 V, across the qualifier stack fixed above, and then 2.30 V (``signoff
sim signoff/sialo.toml stop --corner ff_hot``, code 0, 100 C). The highest pairs there
are the core's coupled NMOS gates to ground, 2.30 V at 8.5 ns, while the fast start holds
the gates at ``vdd`` and the growing swing couples them past it; the inner nodes of the
divider's stop gate (2.25 V) and TSPC stages (2.23 to 2.25 V); the detector comparator's
tail nodes (2.20 V) and the buffer's gate node (2.20 V). Each is a node that a clock or
tank edge couples 0.2 to 0.3 V past a rail while it floats. The earlier attempts on this
row are in "Off switch nodes pulled below ground at wake" and "Device voltage at ff_hot"
above, and the amplitude loop and the stiff kick plate of the changed core; the tank
nodes no longer set the figure. Holding each floating node, as the qualifier stack now
is, is a change to most of the digital cells, and the row stays in ``signoff/pending``.

Mismatch at ss_hot
------------------

Eight mismatch samples at ss_hot, code 7, qscale 0.7, run once outside CI on the extracted
core (``signoff sim signoff/sialo.toml wake --corner ss_hot --at code=7 --at qscale=0.7
--samples 8``): ``ready`` came 48.5 to 61.5 ns after ``en`` (sigma 4.0 ns) with no divided
edge missed, the settled swing was 0.69 to 0.78 V and the running current 3.76 to
4.15 mA. The same run at tt gave ``ready`` at 30.7 to 34.9 ns.

Count adder of the test logic
-----------------------------

With the platform's adder map, which builds the count's increment as a ripple of half
adders, the 12-bit count of ``sialo_test`` missed setup at the slow corner by 0.550 ns
against the 3.0 ns ``clk_div`` (``flow/flow.py`` on a copy of ``flow/config.mk`` without
``ADDER_MAP_FILE :=``, with the constraints of commit 55fd932). With the adder map
emptied, synthesis maps the increment itself, and the worst setup slack at that corner
is 0.547 ns (``signoff sim signoff/sialo.toml flow --corner tt``).

Phase noise estimate
--------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the
stretch row ``phase_noise`` is a Leeson estimate built on ``.noise``, and
``benches/noise.py`` prints it as one. The deck holds the tank with its loads: the
extracted core, the spiral model, the kick, buffer and detector, and the divider's first
stage as the buffer's load. It runs at code 0, which has the least tank capacitance and
the highest estimate. A 70 ns transient from sleep gives the settled differential swing
A over the last 20 tank periods and the amplitude loop's mean trim current over the last
10 ns. That current is then held at ``trim`` by a source, so the operating point has the
trimmed tail. An AC sweep of a differential test current gives the zero-susceptance
frequency f0 and the differential capacitance C (half the susceptance slope), and
``.noise`` between the tank nodes, referred to that current, gives the noise current
density S_i across the tank at f0 - 1 MHz and f0 + 1 MHz. A second sweep with the tail
mirror's gate grounded gives the idle tank's loss resistance R_p at f0.

The figure is Leeson's expression in the form given in "Oscillator Phase Noise: A
Tutorial" (Lee and Hajimiri), without its flicker term:
L = 10 log10(2 F k T / Ps (1 + (f0 / (2 Q df))^2)), with Q = 2 pi f0 C R_p,
Ps = A^2 / (2 R_p) and F = S_i R_p / (4 k T). R_p cancels out of L, which is close to
S_i / (4 C^2 A^2 (2 pi df)^2), so the choice of the idle tank for the loss moves only the
printed Q, carrier power and noise factor. The deck selects the Sparse solver because KLU
gives no ``.noise`` result, and the script fails unless the log shows Sparse and every
res_high_po instance that the deck reaches makes noise of its own. ngspice writes the
swept frequencies of a ``noise`` command to six digits, so the first run's sidebands fell
about 1 kHz from the computed zero and the script found no point there. The script now
takes the carrier and both sidebands from the noise result itself.

Runs on the extracted core at commit ff3a719, ``signoff sim signoff/sialo.toml noise
--corner tt``, and with ``--at code=7`` once outside CI, each of 40 to 55 CPU seconds:

.. list-table::
   :header-rows: 1

   * - Code, qscale
     - Estimate at 1 MHz
     - Tank frequency
     - Q
     - Carrier power
     - Noise factor
     - Swing
   * - 0, 1
     - -122.8 dBc/Hz
     - 2.274 GHz
     - 13.3
     - -1.3 dBm
     - 6.5
     - 1.135 V
   * - 0, 0.7
     - -121.3 dBc/Hz
     - 2.268 GHz
     - 9.6
     - -0.3 dBm
     - 5.9
     - 1.075 V
   * - 7, 1
     - -124.6 dBc/Hz
     - 1.741 GHz
     - 9.3
     - 0.6 dBm
     - 5.5
     - 1.037 V
   * - 7, 0.7
     - -122.8 dBc/Hz
     - 1.733 GHz
     - 6.8
     - 1.1 dBm
     - 5.0
     - 0.939 V

At code 0 and qscale 1 the core gives 86% of the noise at the tank, nearly all of it from
the fingers of the NMOS pair, the spiral 14% and the poly resistors 1.3% (the
per-device noise of the same run). The estimate leaves out:

- The cyclostationary noise of the pair. It is taken at the pair's balanced bias and
  full transconductance over the whole period, while in the running oscillator each
  device switches and is noisy for part of it.
- Flicker noise and its up-conversion. The sidebands carry only the devices' noise near
  f0, so the figure holds only where the 1/f^2 slope still holds at 1 MHz.
- The tail's noise near 2 f0, which the switching pair folds onto the carrier. It is
  common mode at the balanced operating point.
- AM-to-PM conversion through the voltage-dependent capacitance of the pairs, the bank
  switches and the junctions.
- The noise of the supply, ``iref`` and the amplitude loop, which are ideal sources in
  the deck, and the jitter that the buffer and divider add after the tank.

Model capacitance at the DC operating point
-------------------------------------------

The model bench first took the tank capacitance from an AC analysis of the macro with the
spiral's series branch removed, at the DC operating point with ``en`` high (a scratch deck
of the model bench at tt, qscale 1). Two things went wrong. The divider's code latches
hold while ``run`` is high, so the DC solution left them in any state: all three read 1 at
code 0 until a nodeset steered them, and a nodeset for a mixed code did not hold. And the
small-signal capacitance at code 0, 2.167 pF a node, put the model at 2.271 GHz against
2.2927 GHz from the tune bench, 0.95% low, because the full-current start-up bias and the
small swing give more capacitance than the running tank. The bench now drives the tank
nodes in a transient with a sine across them at the held swing, lets ``en`` latch the code
as in a wake, and takes the capacitance from the fundamental current over the last eight
periods. The operating point is kept for the negative conductance at code 0 alone, where
the nodeset steers the latches to 0 and the bench refuses a run in which they read
otherwise.

Model drive with the amplitude loop free
----------------------------------------

Driven at a fixed swing, the amplitude loop no longer sees its own effect, and it wound the
tail down: the capacitance at code 0 fell from 2.200 to 2.116 pF between 16 and 40 ns
while ``trim`` fell from 0.746 to 0.718 V, with no sign of settling (a scratch deck at tt,
qscale 1). The drive now holds the tail mirror's gate at the corner's running bias through
a source in series with the core's ``trim`` pin, in a copy of the top level that the bench
writes. Held at code 0's own ``trim`` and driven at code 0's swing, the model ran 0.73% high
at ss_hot, code 7, qscale 0.7, where the loop holds ``trim`` at 0.707 V at code 0 and
0.780 V at code 7. The bench now holds the mean ``trim`` of the transistor runs at codes 0,
4 and 7 over their last 20 periods and drives at the mean of their swings, the corner's
held amplitude, which gave 0.50% there and moved tt, qscale 0.7 from 0.45 to 0.62%.

Negative conductance at the running bias
-----------------------------------------

The model's negative conductance first came from a 20 mV phase of the same drive, at 7 to
12.5 ns with the tail held at the running bias. At ss_hot, qscale 0.7 it gave 3.26 mS,
under the 3.36 mS tank loss at code 4, and the model stopped as it must for a tank that
cannot start. A wake starts with the tail at full current, and the model's growth rate
belongs to that start, so the conductance now comes from the DC operating point above,
with the tail free (9.64 mS at tt). It sets only the model's start-up, and the model's
growth is faster than the transistors', whose coupled NMOS gates are held by the fast start
while the tank first grows.

Time step of the model bench
----------------------------

The model bench runs its tank and its drive at 10 ps, as the wake and count benches do. A
5 ps copy of the tank run at tt, qscale 1 took 135 s of CPU time and raised the transistor
frequency by 0.131% at code 0, 0.093% at code 4 and 0.076% at code 7. Against those 5 ps
frequencies the model's error at tt, qscale 1 is 0.43%, 0.09% and 0.08% at codes 0, 4 and
7, where the 10 ps run gives 0.56%, 0.18% and 0.01% (``signoff sim signoff/sialo.toml
model --corner tt``, commit 4dd8098).

Solver and the tune bench's step
--------------------------------

The whole-circuit decks and the model bench's decks select KLU in place of ngspice's
default Sparse solver, to keep CI within its CPU budget once the model bench and its
planted fault were added. On copies of the tt decks at commit 31cd828, KLU gave the same
waveforms (the largest difference over the 2150 vectors of 120 ns of the stop bench was
0.8 mV, and the tune bench's frequency over the last 20 periods of 30 ns agreed to eight
digits) in 15 to 17% less CPU time. The noise bench keeps Sparse, because KLU gives no
``.noise`` result. Over the longer runs the small differences move the oscillator's
phase, and two figures of the CI run at commit ff1ac0e moved within their limits against
the run at 2e8c8cb: the lead of ``ready`` on the last ``clk_div`` edge at tt fell from
0.65 to 0.20 ns, because the eight stops land at other phases of the divided period, and
the threshold margin at ff_hot fell from 2.61 to 2.15 times, because the threshold
bench's search found a higher lowest clean swing there. The worst lead, at ss_cold, is
0.26 ns in both runs.

The tune bench moved from a 5 ps to a 10 ps step, as the wake, count and model benches
had. At tt, qscale 1 (``signoff sim signoff/sialo.toml tune --corner tt --at code=0,7
--at qscale=1``, commit 31cd828 with the 10 ps step) the frequency fell from 2.2927 to
2.2897 GHz at code 0 and from 1.7538 to 1.7525 GHz at code 7, against the 5 ps runs at
commit ccfd9a1, that is by 0.13% and 0.07%, close to the model bench's own comparison.

Length of the model bench's drive
---------------------------------

A shorter drive was tried to cut the model bench's CPU time. With the drive ending at 16
and 20 ns in place of 32 ns (copies of the model bench at commit 31cd828, ``signoff sim
signoff/sialo.toml model --corner tt --at qscale=1``), the capacitance at code 0 read
2.1485 and 2.1208 pF against 2.1058 pF, because the bias of the held tank is still
settling, and the error moved from 0.56% to 0.59% and 0.21%. The drive stays at 32 ns,
and the CPU budget was met with the solver instead.

Icarus traps in the test benches
--------------------------------

Icarus 13 crashed at start-up on a string concatenation inside a conditional operator in
the logic bench, and reported ``$isunknown`` true for known bits, of a concatenation of
the test logic's outputs and of the model's code pins when ``en`` rose. The logic bench
builds its messages without such a concatenation and tests each output bit alone, and the
model tests an unknown code as ``(code2 ^ code1 ^ code0) === 1'bx``.

Drawn core for the range unit and the tank wiring
-------------------------------------------------

The drawing follows the bank of commit 845924a. The three ``range`` units take columns of
the bank's common-centroid array (``dummy 2 r 1 2 0 r 2 1 r 2 dummy``), so bits 1 and 2
keep their centroid and the range unit shares the middle pair with bit 0. The range
inverter sits in the bias column beside the run inverter, its output runs on its own
met4 bus under the bank, and the ``range`` port is labelled at the right end of that bus.
The fixed tank MIM side is a parameter at the top of the script (10.8 um).

The tank wiring was then redrawn for faults 22, 23 and 33 of the design review:

- The ports ``outp`` and ``outn`` are labelled where the tank verticals join the straps,
  beside the pairs. The straps keep 9 um of met5 from there to the fixed MIMs. The 3 um
  branch that remains over the gm carries only the coupling MIMs and the gate switches.
- The met5 verticals are 3.9 um wide, and each runs from its own strap to 1.6 um short of
  the other, so both cross the same pair rows and the same three buses (``vss``, ``vdd``
  and ``run``). The gm's own buses end at their last trunk, short of the verticals, and
  the 39 um met4 jog of ``outn`` is replaced by a trunk down to the ``outn`` strap. A tank
  trunk is placed outermost in its column, away from the coupled-gate trunks.
- The pairs' fingers are 3 um (16 a unit for the PMOS, 8 for the NMOS), and their source
  and drain straps carry met3 over the met2 as far as the trunk field.
- ``gp`` and ``gn`` each run between two ``vss`` shields, tied to ``vss`` at both ends.
- The tail reference is the centre finger of a five-finger cell like the slices. The
  fingers on its source side are shorted to ``vss`` and those on its drain side to
  ``tref``, so LVS drops them.

The gm's start change was drawn afterwards: the coupled-gate drivers (XMGSRCP to
XMGENN), the pulse1 inverter and the 300 um start delay. The kit's generator draws no
1.76 um wide res_high_po, so XRGDP and XRGDN are each a 1.41 um and a 0.35 um resistor of
4 um in parallel, which LVS merges. The start delay is a twelve-finger snake, which
extracts 5.1 um shorter than its fingers' sum.

Extracted figures
~~~~~~~~~~~~~~~~~

The tank capacitance is the core bench's AC of a second, running core with both tank
nodes held at the first core's common mode and one side driven at 2 GHz, at code 0 and
range 0. The wiring capacitance is the sum of the extracted capacitors on
each tank net (``signoff extract``). The resistances are taken from the ``rc`` netlist,
from the port to the MIM top plates, between the source terminals of the two devices of
each pair, and from the port to one PMOS gate finger.

.. list-table::
   :header-rows: 1

   * - Drawing (commit)
     - Tank C, outp / outn
     - Difference
     - Wiring C, outp / outn
     - Port to MIM, mean / most
     - Pair sources, PMOS / NMOS
     - PMOS gate finger
   * - range unit on the first wiring (a436cbb)
     - 1343.3 / 1341.1 fF
     - 0.16%
     - 281.4 / 296.4 fF
     - 1.71 / 2.17 ohm
     - 15.9 / 11.8 ohm
     - 1222 ohm
   * - redrawn (668c148, tank C with the tail reference of 1969f17)
     - 1366.3 / 1355.9 fF
     - 0.77%
     - 302.5 / 311.6 fF
     - 0.44 / 1.58 ohm
     - 19.1 / 14.8 ohm
     - 742 ohm
   * - met3 over the pair straps (3ea6697)
     -
     -
     -
     - 0.48 / 2.09 ohm
     - 16.7 / 14.2 ohm
     - 742 ohm
   * - gate buses shielded on both sides (5098104)
     - 1382.2 / 1374.3 fF
     - 0.57%
     - 311.4 / 317.9 fF
     -
     -
     -

The tank capacitance runs are ``signoff sim signoff/sialo_core.toml core --corner tt
--at qscale=1`` (extracted with capacitance), and the last row is the same bench in
``signoff run signoff/sialo_core.toml`` at 5098104. The first drawing's sides agree
better in this AC than its wiring capacitance suggests, because most of the extra
``outn`` wiring lies against ``gn``, which follows ``outn``. The redraw moved the
balance the other way: ``gp`` carried more load than ``gn`` (from the adjacent ``tref``
bus and the ``outn`` trunk beside the ``gn`` trunk), so less of ``outp``'s coupling MIM
was bootstrapped. The shields on both sides and the outermost tank trunks brought it back.

``signoff run signoff/sialo_core.toml`` at 5098104 ends SIGNOFF PASS. LVS refuses the
planted bank fault, the lowest code-0 frequency is 2.116 GHz (fs_hot, qscale 0.7), and the
widest difference between the tank sides is 0.67% (fs_hot). The core bench's ten runs
took 1250 s of CPU.

The resistive configuration (``signoff/sialo_rc.toml``) runs the whole macro at ss_hot,
qscale 0.7, range 0, with the core extracted with ``parasitics = "rc"``. The capacitive
runs are the same benches in ``signoff/sialo.toml``. CPU is user and system time of the
``signoff sim`` command.

.. list-table::
   :header-rows: 1

   * - Run (commit)
     - Capacitance only
     - With resistance
     - CPU, c / rc
   * - wake, code 7, first wiring (4e4480e)
     -
     - no ``ready``: the kick's 38 mV decays by 12 ns
     - \- / 236 s
   * - wake, code 7, redrawn (668c148)
     - ``ready`` 53.8 ns, no missed edge, 0.691 V (at 1969f17)
     - no ``ready``: 37.6 mV decays, ``trim`` settles at 0.905 V
     - \- / 255 s
   * - wake, code 7, met3 over the pair straps (3ea6697)
     - ``ready`` 54.5 ns, no missed edge, 0.691 V
     - no ``ready``: 37.5 mV decays, ``trim`` settles at 0.907 V
     - 131 s / 293 s
   * - tune, code 0 (3ea6697)
     - 0.867 V, 2.1248 GHz
     - 0.700 V (-19.2%), 2.1029 GHz (-1.03%)
     - 101 s / 304 s for codes 0 and 7
   * - tune, code 7 (3ea6697)
     - 0.692 V, 1.6124 GHz
     - 0.035 V, no frequency
     -

Two more changes were tried for the resistive rows. A copy of 5098104 with the tank
straps widened from 9 to 16 um over the bank gave the same loss (tune, code 0: 0.698 V
and 2.0909 GHz with resistance against 0.865 V and 2.1126 GHz without), so the strap
along the bank is not where the swing goes. The bank units were then found to carry about
23 ohm on each side between the MIM's bottom plate and the switch (single via cuts and a
0.3 um met2 strip) in series with the switch's designed 20 ohm. Commit d414518 carries
each plate to its switch on a 1 um met3 strap with via arrays, which leaves 8 to 9 ohm a
side. Its figures follow, in the same runs as above.

.. list-table::
   :header-rows: 1

   * - Run (d414518)
     - Capacitance only
     - With resistance
     - CPU, c / rc
   * - wake, code 7
     -
     - no ``ready``: the kick decays, growth from noise starts near 60 ns and the swing
       settles at 0.378 V, under the detector's threshold
     - \- / 331 s
   * - tune, code 0
     - 0.865 V, 2.1107 GHz
     - 0.729 V (-15.7%), 2.0866 GHz (-1.14%)
     - 101 s / 282 s for codes 0 and 7
   * - tune, code 7
     - 0.690 V, 1.6108 GHz
     - 0.029 V, no frequency
     -

The wider plate straps lower the capacitive code-0 frequency by 0.66%, because the off
units keep more of their capacitance. The fixed MIM's retune has to take that out.
``signoff run signoff/sialo_core.toml`` at d414518 ends SIGNOFF PASS as well, with LVS
refusing the planted fault, a lowest code-0 frequency of 2.106 GHz (fs_hot, qscale 0.7),
1403.8 against 1402.8 fF of tank capacitance at tt (0.07%) and at most 0.20% between the
sides at any corner (fs_hot). Its core bench took 1260 s of CPU.

The resistive rows are not met after these four attempts. The best figures are those of
d414518. At code 7 the wake settles at 0.378 V without ``ready``, and the 80 ns tune
does not reach its swing. At code 0 the tune gives 0.729 V (15.7% under the capacitive
run, 5% allowed) and loses 1.14% of frequency (1% allowed). The port-to-MIM resistance
fell from 1.71 to under 0.5 ohm and the plate-to-switch resistance from 23 to 9 ohm a
side. What remains is mostly in the devices. Magic puts
about 105 ohm on every 3 um drain terminal of the pairs and 133 ohm on every source
terminal (61 and 79 ohm at 6 um), which by hand degenerates each pair by about 8%, and the
bank switches' own terminals add to their 20 ohm in the same way, which costs most at code
7, where ten units are on. Shorter fingers do not change that much, because the terminal
resistance goes nearly as the inverse of the total width. Even the capacitive wake at
ss_hot, code 7, qscale 0.7 grows only after the loop has raised ``trim``, so the
resistive one needs more gm margin or wider bank switches than the schematic now has.

The gm of the gate-driver change takes its start current from the detector. With this
drawing and the detector before that change, the core bench at tt (code 0, qscale 1,
extracted with capacitance, commit 9a02436) does not start: the tank's common mode stays
at 1.67 V and the swing at 0.1 mV.
