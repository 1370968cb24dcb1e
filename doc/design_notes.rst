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
