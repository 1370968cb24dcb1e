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

Range unit and the fixed tank MIM
---------------------------------

The bank's range unit is three bank units (XRU0 to XRU2) driven by ``range_b``, so it is on
in the 2.0 GHz range and off in the 2.4 GHz range. When it was added, the fixed tank MIM
was first cut from 21.8 to 10.8 um square, by the unit's 0.72 pF of MIM. The 2.0 GHz range
then ran 0.28% high at code 0, because an on unit counts for less than its MIM behind its
switch and bottom plate. The fixed MIM is now 11 um square (about 0.25 pF a side), and the
2.0 GHz range keeps its earlier frequencies. The runs below are ``tune --corner tt
--schematic --at qscale=1 --at range=0``.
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
Start sequence of the changed core
----------------------------------

The coupled NMOS gates are no longer pulled to ``vdd`` during the fast start. Each gate
is driven by a copy of the ``nbias`` leg at 1.25 times its current (about 0.25 mA) while
``pulse_b`` is low, so it sits at its bias while the tank's common mode falls from
``vdd``, and it is released once the common mode has settled. ``pulse_b`` ends about
14 ns after ``run`` at tt and 18 ns at ss_hot, because the tail starts at the low start
current of the amplitude loop and the common mode then falls over about 10 ns. The
tail mirror's gate is precharged only while ``pulse1_b`` is low (about 1 ns). Held for
the whole of ``pulse_b`` at full current, as before, the tank grew from noise to 2.0 V
differential at ff_hot, code 0, in the 2.4 GHz range before the kick, with the gates held
(a copy of the wake deck run in ngspice on 845924a with the gate drivers, qscale 1).
The kick's delay was lengthened to 330 kohm into 75 fF, so that it fires 3 ns (tt) to
6 ns (ss_hot) after the gates are released, and its ramp empties through a 40 kohm
branch, which re-arms it within 5.4 ns of sleep in the stop bench at ff_hot.

With the gate drivers alone (commit 845924a with the drivers and a kick 0.5 ns after the
release, schematic core, a copy of the wake deck run in ngspice at ss_hot, code 7,
qscale 0.7, range 0), ``ready`` came at 42.9 ns, against 58.2 ns for the schematic core at
845924a (``signoff sim signoff/sialo.toml wake --corner ss_hot --at code=7 --at
qscale=0.7 --schematic``) and 51.2 ns for the extracted core at the parent of 845924a.
The kick no longer decays into held gates, and the highest coupled-gate voltage in that
run is the sleep level of 1.62 V. With the amplitude loop below, the start current at
ss_hot, code 7, qscale 0.7 does not sustain oscillation by itself, and ``ready`` comes at
70.4 ns (``signoff sim signoff/sialo.toml wake --corner ss_hot --at code=7 --at
qscale=0.7 --at range=0 --schematic``, commit ace2d88).

Amplitude loop
--------------

The tail mirror's reference ``tref`` (``trim`` at the top level) takes a base of about
7 uA from the core and the rest from the detector. The detector's slices are PMOS
devices at l = 0.3 um with a common gate ``lgate``. Until the loop's release, ``lgate``
is held at ``lbias`` (100 uA at 2.5 uA/um) by a copy of the ``lbias`` leg at four times
its current, so each slice passes its width times 2.5 uA. Fifteen more copies of the
slices and a diode fifteen times the width of the mirror's own diode are joined to
``trim`` from ``en`` until the kick, which settles the mirror's 1 pF gate at the start current within a few
nanoseconds. The tail passes about 33 times the current of ``tref`` at tt.

.. list-table:: Start current slices into ``trim``
   :header-rows: 1

   * - Slice
     - Width
     - Current
     - Selected by
   * - base, in the core
     - 1 um
     - about 7 uA
     - always
   * - fixed
     - 1.5 um
     - 3.75 uA
     - always
   * - code bits 0, 1, 2
     - 1.25, 2.5, 5 um
     - 3.1 uA a code step
     - latched code
   * - range unit
     - 1.5 um
     - 3.75 uA
     - latched range 0 (2.0 GHz range)

The slices follow the bank's capacitance, so the start current is near the ceiling
current of each code's highest R_p and the common mode falls in about the same time at
every code. The loop is released about 6 ns after the kick at tt (10 ns at ss_hot), so
that an error taken while the envelope still grows at the start current does not wind
up the integrator. From then on a degenerated PMOS pair (30 uA, 10 kohm a side)
compares the filtered held peak ``hold_f`` with the target replica and integrates the
difference on ``lgate``. A swing above the target charges ``lgate`` toward ``vdd`` and
trims every slice by the same share, so the loop's gain does not depend on the code or
the range. The target tap was raised (``XR2`` 7.8 um, ``XRT`` 29.94 um) so that the
envelope settles near 0.85 V at tt and 1.0 V at ff_hot.

The loop, linearised about its settled point, is::

    L(s) = (G_m / C_I) g k_A / (s (1 + s tau_env) (1 + s tau_f))

.. list-table:: Loop figures
   :header-rows: 1

   * - Element
     - tt, code 0
     - ss, 1.98 V, 0 C, code 0
   * - G_m of the degenerated pair
     - 40 uS
     - 36 uS
   * - C_I, 0.21 pF of MIM and the slices' gates
     - 0.8 pF
     - 0.8 pF
   * - g, the slices' d(ln I)/d(lgate)
     - 4 /V
     - 4 /V
   * - k_A, d(hold)/d(ln A) at the settled envelope
     - 0.31 V
     - 0.34 V
   * - tau_env, 2 R_p C
     - 5 ns
     - 5.5 ns
   * - tau_f, envelope filter
     - 2 ns
     - 2.3 ns
   * - hold droop, large signal
     - 0.1 V/ns
     - 0.1 V/ns
   * - crossover G_m g k_A / C_I
     - 6.2e7 rad/s
     - 6.1e7 rad/s
   * - phase margin
     - 66 degrees
     - 63 degrees

G_m is taken from the 10 kohm sides and the pair's 1/g_m at 15 uA, g from the slices'
overdrive of about 0.5 V at tt, and k_A from the tt wake, where the held peak moved
0.13 V for 0.35 V of envelope. At ss, 1.98 V, 0 C the resistor corner lowers G_m and
slows the filter, the target scales with the supply, and R_p is about 10% higher than
at tt through the spiral's temperature coefficient. The crossover sits a third of the envelope's pole below
it at the highest R_p. A first-order loop with this crossover settles within 5% in about
3 / 6.2e7 = 48 ns after its release, which sets the wake settling. The large-signal
path matters at ss_hot and fs_hot, code 7, qscale 0.7, where the start current does not
grow the tank: the integrator raises the tail for about 20 ns before the tank grows,
and the current it has then reached overshoots the settled value.

Results on the schematic core at commit ace2d88 (``signoff sim signoff/sialo.toml BENCH
--corner CORNER --schematic --samples 0``, range 0 unless named):

.. list-table::
   :header-rows: 1

   * - Fixed MIM
     - Commit
     - Code 0
     - Code 7
     - Swing, code 0 / code 7
   * - 21.8 um, no range unit
     - fb050b0
     - 2.4725 GHz
     - 1.8296 GHz
     - 1.135 / 1.017 V
   * - 10.8 um
     - 845924a
     - 2.4795 GHz
     - 1.8315 GHz
     - 1.099 / 0.995 V
   * - 11 um
     - dc3ce3e
     - 2.4735 GHz
     - 1.8291 GHz
     - 1.099 / 0.994 V

At the corners that bind the locked rows (``tune --schematic --at range=0``, the 11 um MIM
at dc3ce3e against fb050b0) the frequencies also stay within 0.3%, and the swing falls by
up to 4.5%, because the range unit's switches add loss that the fixed MIM did not have:

.. list-table::
   :header-rows: 1

   * - Corner, code, qscale
     - Frequency at fb050b0
     - Frequency at dc3ce3e
     - Swing at fb050b0
     - Swing at dc3ce3e
   * - ss_hot, 0, 0.7
     - 2.3010 GHz
     - 2.2953 GHz
     - 0.939 V
     - 0.897 V
   * - ss_hot, 7, 0.7
     - 1.6874 GHz
     - 1.6849 GHz
     - 0.754 V
     - 0.732 V
   * - ff_hot, 7, 1
     - 1.9364 GHz
     - 1.9381 GHz
     - 1.103 V
     - 1.088 V

Frequencies of the 2.4 GHz range
--------------------------------

The drawn core does not contain the range unit yet, so the 2.4 GHz range was run on the
schematic core (``tune --schematic --at range=1``, commit dc3ce3e) and the drawn core's
wiring was added by hand. Its share was taken from the drawn core, which matches the
schematic of commit fb050b0 (21.8 um fixed MIM, no range unit), at code 0 in the 2.0 GHz
range:

.. list-table::
   :header-rows: 1

   * - Corner, qscale
     - Schematic at fb050b0
     - Extracted at dc3ce3e
     - Difference
     - Tank capacitance added
   * - ff_hot, 1
     - 2.5921 GHz
     - 2.3826 GHz
     - -8.1%
     - 0.307 pF a side
   * - ss_hot, 0.7
     - 2.3010 GHz
     - 2.1484 GHz
     - -6.6%
     - 0.312 pF a side

The extracted core is therefore 6.6 to 8.1% below the schematic in the 2.0 GHz range,
because the schematic core has no wire loads once the core is drawn. The estimate
below adds 0.31 pF a side to the schematic's tank capacitance, taken as
C = 2 / ((2 pi f)^2 L) with L = 4.51 nH.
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

   * - Corner, code, qscale
     - Schematic
     - Swing
     - Estimated extracted
     - Limit
   * - ss_cold, 0, 0.7
     - 2.8799 GHz
     - 1.035 V
     - 2.60 GHz
     - 2.4 GHz at least
   * - ss_hot, 0, 0.7
     - 2.8581 GHz
     - 1.007 V
     - 2.58 GHz
     - 2.4 GHz at least
   * - fs_hot, 0, 0.7
     - 2.8492 GHz
     - 0.994 V
     - 2.58 GHz
     - 2.4 GHz at least
   * - ff_hot, 0, 1
     - 3.1923 GHz
     - 1.266 V
     - 2.82 GHz
     - 3.0 GHz, clock path
   * - ff_hot, 7, 1
     - 2.1546 GHz
     - 1.126 V
     - 2.03 GHz
     - 2.4 GHz at most
   * - ss_hot, 7, 0.7
     - 1.8836 GHz
     - 0.797 V
     - 1.80 GHz
     - swing 0.6 V at least

Turning the range unit off removes 0.75 pF a side at ss_hot and 0.57 pF at ff_hot (the
schematic at code 0, against the 2.0 GHz range at fb050b0), more than the 0.62 pF that was
planned. Code 0 therefore stays about 7% above 2.4 GHz at the slow corners, against the 3%
planned, and code 7 about 15% below it at ff_hot. The estimate leaves out the wiring of the
range unit itself, which will lower every figure a little once it is drawn. The row
figures must be taken again from the extracted core at that point. At ff_hot, code 0 the
schematic core runs at 3.19 GHz, above the clock path's 3.0 GHz budget, and the wake and
stop runs below still met their clock rows there.

Clock path at 3.0 GHz
---------------------

The divider bench drives the tank nodes at 3.0 GHz through a stand-in of the tank (half
of R_p = 1.7 kohm on each side and a parallel 4.51 nH tank tuned to the input), and the
core loads ``iref``, ``trim``, ``run`` and the latched code with its tank pins held at the
common mode. A first stand-in tuned without the blocks' own load was detuned by their
106 to 133 fF a side and lost about 0.29 mS a side to them, so the tank nodes swung 0.13 V
and nothing divided. The stand-in's capacitor now leaves room for 120 fF, and the drive
makes up the loss at the slow corners. With a 0.254 V swing ss_cold did not divide (the
buffer's clock reached 0.71 V), and ss_hot and ff_hot did. At 0.32 V every corner divides:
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

   * - Corner
     - Ratio
     - Shortest high phase
     - Swing at the tank nodes
     - CPU time
   * - ss_cold
     - 7.9999
     - 0.531
     - 0.317 V
     - 42 s
   * - ss_hot
     - 7.9999
     - 0.533
     - 0.318 V
     - 40 s
   * - fs_hot
     - 8.0000
     - 0.531
     - 0.322 V
     - 42 s
   * - ff_hot
     - 8.0000
     - 0.522
     - 0.344 V
     - 48 s
   * - tt
     - 8.0000
     - 0.523
     - 0.337 V
     - 46 s

These are ``divider --schematic`` runs at commit 6d4b497. With the extracted core as the
load, ss_cold gave 8.0000 in 61 s of CPU time. The row runs at the four corners that bound
the clock path. The buffer and divider were not changed. With the divider's last stage fed
back from the wrong phase (the planted fault), the bench gives a ratio of 4 at ss_hot.

Detector threshold through the tank's impedance
-----------------------------------------------

The threshold bench drives the tank nodes through the divider bench's stand-in and loads
``trim`` with the core. The drawn core was extracted for these runs (``threshold --corner
NAME``, commit cdd635b), and each took 150 to 180 s of CPU time, against about 74 s with
the ideal sources and no core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold
     - Lowest clean swing
     - Threshold over clean swing
   * - tt
     - 0.406 V
     - 0.155 V
     - 2.62
   * - ss_cold
     - 0.373 V
     - 0.237 V
     - 1.57
   * - ss_hot
     - 0.390 V
     - 0.187 V
     - 2.08
   * - ff_hot
     - 0.467 V
     - 0.173 V
     - 2.70
   * - fs_hot
     - 0.376 V
     - 0.149 V
     - 2.52

Rows of the 2.4 GHz range
-------------------------

Each row runs only at the corners, code and qscale that bind it. The runs are ``signoff
sim signoff/sialo.toml BENCH --schematic --at range=1`` at the corner, code and qscale
given, on commit 6d4b497 (the tune runs on dc3ce3e, whose cells are the same). Because
the drawn core has no range unit, every figure is from the schematic core.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner, code, qscale
     - Figure
     - Limit
     - Status
   * - freq_code0_range1
     - ss_cold, 0, 0.7
     - 2.8799 GHz
     - 2.4 GHz at least
     - met
   * - freq_code0_range1
     - ss_hot, 0, 0.7
     - 2.8581 GHz
     - 2.4 GHz at least
     - met
   * - freq_code0_range1
     - fs_hot, 0, 0.7
     - 2.8492 GHz
     - 2.4 GHz at least
     - met
   * - freq_code7_range1
     - ff_hot, 7, 1
     - 2.1546 GHz
     - 2.4 GHz at most
     - met
   * - swing_range1
     - ss_hot, 7, 0.7
     - 0.797 V
     - 0.6 V at least
     - met
   * - ready_time_range1_slow
     - ss_hot, 7, 0.7
     - 47.1 ns
     - 100 ns at most
     - met
   * - ready_clean_range1_slow
     - ss_hot, 7, 0.7
     - 0
     - 0
     - met
   * - ready_time_range1_fast
     - ff_hot, 0, 1
     - 18.7 ns
     - 100 ns at most
     - met
   * - ready_clean_range1_fast
     - ff_hot, 0, 1
     - 0
     - 0
     - met
   * - device_voltage_range1
     - ff_hot, 0 and 7, 1
     - 2.437 V
     - 1.98 V at most
     - missed
   * - device_voltage_cold_range1
     - ff_hot at 0 C, 0 and 7, 1
     - 2.425 V
     - 1.98 V at most
     - missed

A tune run took 26 to 40 s of CPU time, a wake 72 to 84 s and a stop run about 280 s.
The wake runs also gave eight mismatch samples each, in which ``ready`` came at 41.2 to
51.4 ns (ss_hot) and 14.6 to 29.8 ns (ff_hot) with no divided edge missed. The loop's wake
overshoot was 45.8% at ss_hot and 42.1% at ff_hot, against the 20% of its own row, which
is pending in both ranges.

The device voltage misses in this range for the reason that it misses in the 2.0 GHz
range, and by more. The highest pair is a coupled NMOS gate of the core to ground (2.43 V
at both codes), followed by inner nodes of the divider (2.25 to 2.27 V), the buffer's
enable latch (2.20 V), the detector (2.19 V), the tank nodes to ground (2.07 to 2.14 V),
the bank's bit-0 switch from gate to plate (2.10 V) and the kick (2.08 to 2.12 V). R_p
is higher in this range, so the full-current start and the 42 to 46% wake overshoot carry
the swing further. The fix is the start current set by the latched ``code`` and
``range``, which is not in the core yet. No attempt was made in the blocks here, and the
rows stay missed until that start current is in.

Test logic timing at 2.6 ns
---------------------------

``clk_div`` and the three one-period bounds of the crossings are constrained to 2.6 ns.
The flow (``signoff sim signoff/sialo.toml flow``, commit dc3ce3e) gave no violations, a
worst setup slack of 0.169 ns at the slow corner (1.766 ns at the fast one) and a worst
hold slack of 0.010 ns at the fast corner (0.055 ns at the slow one), in 111 s of wall
time and about 160 s of CPU time.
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
   * - Bench, corner, code, qscale
     - Ready
     - Wake overshoot
     - Wake settling
     - Step overshoot / settling
     - Status
   * - wake, tt, 0, 1
     - 39.9 ns
     - 15.2%
     - 42.0 ns
     - 6.5% / 11.9 ns
     - met
   * - wake, tt, 7, 1
     - 39.1 ns
     - 14.0%
     - 52.7 ns
     - 3.2% / 0 ns
     - met
   * - wake, ss_cold, 7, 0.7
     - 51.0 ns
     - 8.0%
     - 67.0 ns
     - 0.5% / 0 ns
     - settling missed
   * - wake, ss_hot, 7, 0.7
     - 70.4 ns
     - 16.7%
     - 77.1 ns
     - 0.1% / 0 ns
     - settling missed
   * - wake, fs_hot, 7, 0.7
     - 68.0 ns
     - 18.1%
     - 77.3 ns
     - 0.1% / 0 ns
     - settling missed
   * - wake, ff_hot, 0, 1
     - 36.1 ns
     - 16.2%
     - 48.6 ns
     - 3.8% / 0 ns
     - met
   * - wake, ff_hot, 7, 1
     - 30.6 ns
     - 16.5%
     - 53.9 ns
     - 2.4% / 0 ns
     - met
   * - wake, ff_hot, 0, 1, range 1
     - 28.9 ns
     - 19.1%
     - 56.0 ns
     - 5.0% / 12.5 ns
     - met
   * - wake, ff_hot, 7, 1, range 1
     - 28.5 ns
     - 18.2%
     - 54.5 ns
     - 2.6% / 0 ns
     - met
   * - wake, tt, 0, 0.7
     - 43.7 ns
     - 6.5%
     - 46.6 ns
     - 5.2% / 8.2 ns
     - met
   * - wake, ss_hot, 0, 0.7, range 1
     - 69.0 ns
     - 9.2%
     - 85.7 ns
     - 2.6% / 0 ns
     - settling missed
   * - wake, fs_hot, 0, 0.7, range 1
     - 64.3 ns
     - 7.6%
     - 82.0 ns
     - 3.2% / 0 ns
     - settling missed

No divided edge was missed in any of these runs. The tune bench gave a swing of 0.876 V
at ss_hot and 0.904 V at fs_hot, code 7, qscale 0.7 (commit e94b34a).

Attempts on the wake settling at ss_hot, code 7, qscale 0.7, each a copy of the wake
deck run in ngspice on the schematic core with the cells of the commit named:

1. Pair of 10 uA with 40 kohm a side, code step 0.1 mA of tail (before e94b34a):
   ``ready`` at 82.3 ns, settling 86.0 ns, overshoot 6.4%.
2. Pair of 30 uA with 10 kohm a side, code step 0.12 mA (the signoff run at e94b34a):
   settling 77.7 ns, overshoot 19.4%, and 77.1 ns and 16.7% at ace2d88 (the table above).
3. A 10 uA fast raise on ``lgate`` while the held peak is under the ready threshold
   (e94b34a with the raise): ``ready`` at 70.5 ns, settling 95.0 ns, overshoot 29.7%, and
   with the loop released 3 ns after the kick, 89.6 ns and 29.2%, with 35.3% at tt,
   code 0, qscale 1.
4. 5 kohm a side (e94b34a with the change): settling 93.7 ns, overshoot 34.1%.

A faster integrator reaches the current that grows the tank sooner but passes it by
more, so the settling after the overshoot is longer. The settling rows at the slow
corners with qscale 0.7 stay missed with their best figures above. Each of them starts
below the current that grows the tank, so the envelope is still rising when the
integrator has passed the settled current.

Device voltage of the changed start
-----------------------------------

Over the stop bench at ff_hot, at 100 C and 0 C (``signoff sim signoff/sialo.toml stop
--corner ff_hot --at code=7 --at qscale=1 --schematic`` at commit ace2d88, and the same
run at code 0 at commit e94b34a), the core's devices stay within 2.016 V, the highest
pair being a logic node of the one-shots, and the tank nodes within 2.003 V of ground, reached in the first rise at
code 7 and 100 C. The coupled gates no longer set the figure, since they never rise
above the sleep level of ``vdd``. The row still misses at 2.247 V (100 C) and 2.266 V
(0 C), set by the floating inner nodes of the divider's stop gate, the buffer (2.208 V)
and the detector's comparator (2.214 V), which "Device voltage on the extracted core"
lists. The first cut of the start slices left the node between a slice and its switch
floating in sleep, and the fall of ``lgate`` at wake coupled it to -0.29 V (2.27 V across
the slice at 100 C, commit e94b34a). Those nodes are now held at ``vdd`` outside the
boost and in sleep.

Crossings with the changed loop
-------------------------------

At ss, 1.98 V, 0 C (``signoff sim signoff/once/crossings.toml wake --corner
ss_cold_high_supply --schematic``, commit ace2d88) the wake at code 0, qscale 1 overshoots
2.1% and settles in 34.6 ns, against 83.5% and 127.8 ns with the first loop on the
extracted core, with ``ready`` at 44.7 ns and a settled envelope of 0.865 V. At code 7,
qscale 0.7 it overshoots 10.8% and settles in 66.8 ns, with ``ready`` at 43.4 ns. The
step of ``iref`` gives 7.6% and 11.5 ns at code 0 and 1.6% and 0 ns at code 7.

The other crossings, each a wake at range 0 on the same commit:

.. list-table::
   :header-rows: 1

   * - Corner, code, qscale
     - Ready
     - Wake overshoot
     - Wake settling
     - Step overshoot / settling
     - Status
   * - ff, 1.62 V, 100 C, 0, 1
     - 37.9 ns
     - 13.8%
     - 52.5 ns
     - 3.4% / 0 ns
     - met
   * - ff, 1.8 V, 27 C, passives high, 0, 1
     - 45.4 ns
     - 2.0%
     - 39.3 ns
     - 5.5% / 11.1 ns
     - met
   * - ss, 1.8 V, 27 C, passives low, 0, 1
     - 38.8 ns
     - 43.6%
     - 60.2 ns
     - 7.5% / 12.9 ns
     - missed
   * - ss, 1.8 V, 27 C, passives low, 7, 1
     - 34.8 ns
     - 29.8%
     - 102.8 ns
     - 4.6% / 0 ns
     - missed

With the passives low, the resistor-timed ``pulse_b``, kick and loop release come
earlier, while the slow MOS devices still take their full time to bring the common mode
down. The likely cause of the overshoot is a kick and a release on a falling common mode,
which winds up the integrator, but the waveforms of that crossing were not traced.
Timing the release from the common mode itself, rather than from an RC, is the open fix.

Loop on the extracted core
--------------------------

The loop was designed on the schematic core. On the drawn core, whose tank carries about
0.3 pF a side more and has the loss of its wiring and switches, the start current sits
further below what the tank needs at the slow corners, and the loop rings with a period
near 35 ns at tt. The runs below are wakes of the whole macro with the extracted core
(``signoff sim signoff/sialo.toml wake --samples 0``, range 0), at commit eef2db7 with
the fixed MIM drawn at 11 um as in 21156d0 (base), and with the two attempts made on it.

.. list-table:: Wake on the extracted core, overshoot, settling and ``ready``
   :header-rows: 1

   * - Corner, code, qscale
     - Base
     - Range slice doubled (21156d0)
     - Error amplifier at 90 uA
   * - tt, 0, 1
     - 27.5%, 70.1 ns, 39.9 ns
     - 18.8%, 63.0 ns, 40.9 ns
     - 20.1%, 62.6 ns, 40.9 ns
   * - tt, 7, 1
     - 17.9%, 72.6 ns
     - 16.2%, 69.7 ns, 39.7 ns
     - 19.1%, 70.0 ns, 41.1 ns
   * - ff_hot, 0, 1
     -
     - 22.7%, 66.6 ns, 35.7 ns
     - 24.4%, 65.3 ns, 38.7 ns
   * - ss_hot, 7, 0.7
     - 36.1%, 104.5 ns, 86.8 ns
     - 33.9%, 101.4 ns, 84.3 ns
     - 42.2%, 95.4 ns, 84.0 ns

The base tt figures are from commit ea2bcf2, whose drawing still had the 10.8 um fixed
MIM. At ss_hot, code 7, qscale 0.7 the kick's 39 mV decays, because the start current
(about 1.5 mA) is under what the tank needs to grow, and ``trim`` stays flat until the
loop's release near 38 ns. The integrator then raises ``trim`` at about 5 mV/ns, the tank
grows from noise near 56 ns and the envelope overshoots to 1.0 V against a settled
0.73 V. The first attempt raised the range unit's start slice from 1.5 to 3 um (and its
boost copy in proportion), about 0.12 mA more tail in the 2.0 GHz range, which keeps the
start under the ceiling of the 2.0 GHz range's highest R_p at code 0. It lowered the
overshoot at tt and is kept. The second attempt tripled the error amplifier's tail and
its mirrors, so that the integrator slews three times faster at a large error with the
same small-signal gain. ``trim`` rose no faster at ss_hot, which shows that the slew was
not the limit, and the overshoot grew, so it was dropped.

The ringing at tt points at the loop's phase margin rather than at its start. The
integrator's crossover near 0.18 Grad/s sits above the pole of the tail mirror's
reference (about 1 pF on a diode at 15 uA, near 5 ns), the envelope filter (2 ns) and the
envelope's own pole (about 1.7 ns), which leaves a margin near 10 to 15 degrees. A zero in
the integrator, or a proportional path from the error amplifier straight into ``trim``,
is the next step. Until then ``loop_wake_overshoot`` and ``loop_wake_settling`` stay in
the pending list with their figures.

The wake at sf (1.62 V, 100 C, passives high, code 7, qscale 0.7, the ``sf_hot`` corner
of the crossings configuration, at eef2db7 with the 11 um fixed MIM drawn) gave ``ready``
at 85.0 ns, 41.8% overshoot and 101.8 ns of settling, against 46.9 ns of ``ready``, 0.748 V
and 34 to 39% overshoot before the start and loop were changed.

Core bench after the later kick
-------------------------------

The kick now fires 17.6 ns after ``en`` at tt and later at the slow corners, so the core
bench's 40 ns run ended before the tank had grown at ss_cold, ss_hot and fs_hot, and
``core_freq_code0`` read no frequency there (``signoff run signoff/sialo_core.toml`` at
eef2db7). The run is 90 ns long and the common mode for the tank-capacitance AC is taken
over its last 10 ns. At ss_hot, qscale 0.7 the bench then gave 2.0907 GHz, 0.976 V and
tank capacitances of 1512.2 and 1511.1 fF (0.07%), in 183 CPU seconds.

Sleep current after a wake
--------------------------

The sleep bench took its figure from power-up at code 0 alone (2.780 uA at ff_hot on the
extracted core at 4b31373). After one wake the same macro sleeps at 2.901 uA, because the
latched code and the divider's and detector's held nodes come to rest in the states
that a wake leaves, not those of power-up. The bench now wakes the macro once, puts it
to sleep and measures over the last 100 ns of a 400 ns transient, at codes 0 and 7. On the
schematic core at 845924a (``signoff sim signoff/sialo.toml sleep --corner ff_hot --schematic``, qscale 1)
it gave 3.140 uA at code 0 and 2.617 uA at code 7, and each run took about 110 CPU
seconds against 15 before, because of the wake.

Sleep current through the start slices
--------------------------------------

The first whole run of the changed loop (``signoff run signoff/sialo.toml`` at 21156d0)
gave a sleep current of 99.6 uA at code 0 and 360.6 uA at code 7 at ff_hot. The inner
node of every start slice was held at ``vdd`` in sleep, and the slice's switch, which
the latched code keeps on, passed that hold into ``trim`` against the tail mirror's
sleep pull-down, so each selected slice fed about 0.1 mA into the pull-down. Only an
unselected slice's node is now held (its hold is gated by the code bit, and the range
slice's by ``range_b``), and a selected one follows ``trim`` through its switch. The
sleep bench then gave 4.880 uA at code 0 and 4.088 uA at code 7 (``signoff sim
signoff/sialo.toml sleep --corner ff_hot``, extracted core, qscale 1), against 3.140 and
2.617 uA on the schematic core before the loop was changed. The rest of the rise is the
off leakage of the slices' switches and of the start boost into ``trim`` at 100 C, which
leaves 2.4% of the specification's 5 uA.

Bench lengths after the later ready
-----------------------------------

With the kick after the gates' release and the lower start current, ``ready`` comes at
40 to 48 ns at tt and up to 84 ns at ss_hot (the same run). Three benches were timed for
the earlier start and gave no figure in that run: the stop bench's 48 ns wakes ended
before three divided periods after ``ready`` at tt and ss_cold, the count bench's
220 ns ended before ``done`` at ss_hot, and the model bench's 40 ns tank run ended before
the tank had settled at ss_cold, so the model's held amplitude (0.168 V) fell under the
threshold and the model never raised ``ready``. The stop bench's wakes are now 75 ns,
the count bench runs 300 ns and the model's tank run 90 ns.

Stop bench memory
-----------------

With 75 ns wakes at a 10 ps step the stop bench keeps about 88600 time points of every
node, about 4.4 GB a run, and in the clean-clone CI run at e44aaad three of its runs were
killed (ngspice exit code -9) while several ran at once on a 23 GB machine. Its step is
now 20 ps, which halves the memory and the CPU. That is 21 points a period at 2.33 GHz
and 18 at 2.8 GHz, so a smooth peak between two points can be read up to about 1.5% low.
The device-voltage figures of that run (2.27 V) were taken at 10 ps, and the rows stay
pending either way.

Divider at 3.0 GHz and ss_cold
------------------------------

In the same CI run the divider bench gave 8.188 periods at ss_cold, where the run at
21156d0 gave 7.9993. The only circuit change between them is the gating of the start
slices' holds in the detector, which the divider bench includes as the load of
``clk_div`` and of the bias, and a run of the divider bench with the detector of 21156d0
in the same tree gave 7.99929 again (``signoff sim signoff/sialo.toml divider --corner
ss_cold``). No clock-path device changed, so the buffer and divider have little margin at
ss_cold with a 0.32 V input at 3.0 GHz (a 0.254 V input did not divide there in the
earlier runs of the 2.4 GHz range). The cause is not traced, and no attempt has been made
yet. After the stop gate's slave gained its clear, the same bench read 8.251 at ss_cold
(on the circuits of 0c2efe0 and of 7903c19, against 8.188 on those of aa6b342), while
ss_hot, ff_hot and fs_hot still read 8.0003, 8.0019 and 8.0001; the slave is off the
clock path, so the figure moves with changes that the clock path does not see, as it
did before. ``divider_ratio`` is in the pending list with its figure.

Stop phases with the longer wakes
---------------------------------

The stop bench placed its eight stops one tank period apart within a divided period,
from a typed frequency of 2.29 GHz. With 48 ns wakes that was close enough, but over
75 ns wakes the extracted tank's own frequency (2.23 GHz at tt, 2.33 GHz at ff_hot) and
the later, corner-dependent start moved the stops' phases, and the widest gap between
them read 0.265 periods at tt and 0.504 at ff_hot against 0.25 (``signoff sim
signoff/sialo.toml stop --corner tt`` and ``--corner ff_hot`` on the deck of ccce1b0 at a
15 ps step). The deck now pauses at the end of each wake, measures the last five rises of
``clk_div`` and places the fall of ``en`` from them, and the gap reads 0.125 to 0.126
periods at every corner that it runs.

Stop in the low phase of ``clk_div``
------------------------------------

The stop gate samples ``en`` at the end of a ``clk_div`` high phase, so ``en`` falling
in the low phase lets one more whole pulse through. The detector lifted ``lgate`` and
``lbias`` with ``en``, and ``rst``, which rises when ``en`` falls, joined the boost's
diode copy to ``trim``, so the tail collapsed at once and the tank rang down within a few
cycles. Those cycles raised ``q3`` once more but could not bring it down, the gate's
slave, opaque while ``q3`` is high, never took the time-out's clear, and ``clk_div`` and
``run`` stayed high until leakage flipped the last divider stage, over 1 us at tt. With
``iref`` falling with ``en`` the buffer also loses its bias at once, so the clock path
stops whatever the tank does. The stop bench had kept the reference on and, with its
phases from a typed frequency, no longer reached the low phase. With the stops placed
from the measured edges, 5 of 9 stops were left high at tt, code 0, qscale 1 with the
reference falling with ``en``, and 2 of 9 at ss_hot, code 7, qscale 0.7 with it held
(``signoff sim signoff/sialo.toml stop --corner tt --at iref_held=0`` and ``--corner
ss_hot --at iref_held=1`` on the circuits of aa6b342).

``lgate`` and ``lbias`` are now lifted by ``run``, and the diode copy's switch has a
second switch on ``en`` in series, so the tail keeps its running current until the gate
has ended ``clk_div``. The time-out clears the slave as well as the master. A first
version switched the diode copy from ``boost`` instead of adding the series switch. It
released the copy at the kick about 0.8 ns later than ``rst`` had, and together with the
boost slices that removed a short rise of ``trim`` that the slow start depends on:
``ready`` came 3.8 ns later at ss_hot, code 7, qscale 0.7 (``signoff sim
signoff/sialo.toml wake --corner ss_hot``), and that version was dropped. With the series
switch the wake there reads 84.6 ns, against 84.3 ns before. With the reference held, the
stops now end 3.9 to 5.7 ns after ``en`` falls, and with it falling with ``en`` the
time-out ends them after 10.7 to 19.6 ns; no stop is left high at tt, ss_cold, ff_hot
(code 0, qscale 1) or ss_hot (code 7, qscale 0.7), with the reference either way
(``signoff sim signoff/sialo.toml stop --corner CORNER --at iref_held=0,1`` on the
circuits of e8a0cab). ``stop_ready`` and ``run_late_hold`` stay rows with the reference
held: with it falling, ``ready`` falls up to 0.72 ns after the last ``clk_div`` edge when
no further pulse comes, and at ss_cold and ss_hot ``run_late`` outlasts 20 ns of sleep.

Stale model corner files
------------------------

The corner files in ``model/corners`` were written at 27fbe96 and 5045b16, before the
fixed tank MIM, the range unit and the redrawn core, and the model bench compared only
the file that it had just written with the transistors. The committed files, which the
datasheet tells a chip team to include, were 2.05 to 3.01% off the transistors' frequency
at code 0 (tt 3.01%, ff_hot 2.88%, ss_cold 2.25%, ss_hot 2.05%), with about 5% less tank
capacitance than the present tank. The bench now also runs the model with the committed
file of its corner, the project row ``model_corner_files`` holds it to 1%, and the four
files were written again from ``signoff sim signoff/sialo.toml model --corner CORNER --at
qscale=1`` at 6d68fdc, which gives 0.370 to 0.443%.

The same runs showed that the model bench's operating point can land on the pair
latched to one side, which gives no negative conductance; at tt it did once the stop
gate's slave gained its clear. Both tank nodes now have a nodeset at half the supply.

Sleep current in the 2.4 GHz range
----------------------------------

At ff_hot the sleep current read 5.472 uA at code 0 with ``range`` high, over the 5 uA of
the specification (``signoff sim signoff/sialo.toml sleep --corner ff_hot --at range=1
--at code=0``, circuits of e8a0cab). Operating points of the schematic macro in sleep
(a scratch deck, en and iref at 0, ff_hot) put the code- and range-dependent part in the
detector, not the bank: a slice whose bit is low holds its inner node at ``vdd`` while
``trim`` is grounded, so its switch, a PMOS at l 0.15, sits off with ``vdd`` across it,
and such a PMOS leaks about 0.1 uA per um at ff_hot, 100 C (3 nA at l 0.18). The boost's
switches sit the same way at every code. Every slice and boost switch is now l 0.18 at
its old width. The sleep bench reads 3.337 uA at code 0 and 3.014 uA at code 7 in the
2.0 GHz range and 3.709 uA at code 0 in the 2.4 GHz range (``signoff sim
signoff/sialo.toml sleep --corner ff_hot``), and the scratch operating points gave 3.41
uA at code 7 in the 2.4 GHz range. The wake moved little: at fs_hot, code 7, qscale 0.7
the overshoot went from 39.2 to 40.0% and the settling from 91.8 to 92.4 ns, at ss_hot
from 33.9 to 33.9% and 101.7 to 102.3 ns, and at tt, code 0 from 18.5 to 19.1%. At
ff_hot, code 0, qscale 1 it went from 19.5 to 23.9%; switching only the slice switches,
or widening both by 1.2 to keep their resistance, gave 22.5 and 23.4% there, so the wake
at ff_hot is sensitive to any change of the slices' drive (``signoff sim
signoff/sialo.toml wake`` at those corners, before and after, on the circuits of 0c2efe0).

Simulation time of the extracted core
-------------------------------------

The clean-clone CI run at 11561d2 did not finish within its 120 minutes, and the one at
a792b22 had taken 2 h 41 min and 867 CPU minutes on 8 cores. ngspice's accounting
(``rusage all``) of a 40 ns wake at tt put 47 of its 64 s in loading the matrix, 3.3
Newton iterations a step, and Magic extracts each gate finger of the core as a device of
its own: 358 transistors in 136 parallel groups.

``layout/fingers.py`` merges each group of signoff's extraction into one device with
``m``. A finger drawn source first has its junctions swapped, so that each terminal keeps
the whole area and perimeter of its fingers. ``make extracted`` writes that netlist, and
both configurations name it as the core's ``extracted``, so signoff holds it to the
schematic and to Magic's capacitance before any bench runs. Against signoff's own
netlist, ``signoff sim`` on the circuits of 11561d2 gave:

========================================  ===============  ===============
Run                                       Each finger      Merged
========================================  ===============  ===============
wake, tt, code 0, qscale 1: ready         40.878 ns        40.878 ns
same: running current                     1.9770 mA        1.9769 mA
same: wake overshoot, settling            19.11%, 63.4 ns  19.11%, 63.4 ns
core, tt: frequency, tank balance         2.2395 GHz,      2.2395 GHz,
                                          0.015%           0.010%
count, tt, code 0, qscale 1               0.366 counts     0.366 counts
model, tt, qscale 1: error                0.3702%          0.3701%
sleep, ff_hot, code 0, range 1            3.7087 uA        3.7087 uA
stop, tt, reference off                   same figures     same figures
========================================  ===============  ===============

A wake took about 150 CPU seconds in place of 330, a stop run 640 in place of 820 (both
with four other runs on the machine). One figure moved: the model bench's start-up
conductance at tt went from 10.13 to 8.25 mS, because its operating point put ``trim``
at 0.784 V in place of 0.866 V. At that point the loop's integrator is held only by
leakage, so the operating point is weakly defined. The frequency rows don't use it, and
the committed corner files keep the figures of the runs that wrote them.

The core bench now runs at 10 ps, as the tune bench does: at ss_hot, code 0, qscale 0.7
its frequency went from 2.0953 to 2.0928 GHz and its tank balance from 0.0721 to 0.0720%
(``signoff sim signoff/sialo_core.toml core``, merged netlist). The model bench's tank
run stays at 90 ns: at ss_hot, qscale 0.7, the ringing envelope moves the frequency by up
to 1.0% between 60 and 90 ns.

``make signoff`` runs ``signoff/sialo.toml`` on every core and, beside it, the core's
and the resistive configurations one after the other on two more cores. A first try ran
those two at a lower priority: in the clean-clone run at 898b174 they were starved, and
eight core runs and all three resistive runs hit signoff's 30-minute time-out, while
``signoff/sialo.toml`` finished its spec group in 57 minutes and its faults in 11. In
``signoff/sialo.toml`` the stop rows at ss_hot, whose 110 ns wakes make the longest runs,
now come first among the project rows, so that they start before the shorter ones. Its
device-voltage rows run only in the 2.0 GHz range, which gave the higher voltage at
both temperatures in that run (2.2576 against 2.2519 V at 100 C, 2.3353 against 2.3186
V at 0 C) and in the one at a792b22.
