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

The kick's first RC delay fired 7.7 ns after ``en``, well after the tail current had
settled, and the start-up waited on it. The delay resistor was cut to l = 95 um, so
the kick fires about 4.4 ns after ``en`` at tt, once the tail is within a few percent
of its final current. The core can also start from its own small asymmetry before the
kick arrives (seen at about 5 ns in the core-only deck), so the kick sets a floor on
the start-up time rather than the start-up time itself.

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
units' MIMs carried their switch nodes to -0.65 V, forward-biasing the switch
junctions and dragging ``vcm`` to -0.37 V, which recovered over tens of
nanoseconds. The hold device then saw 2.19 V from gate to source (stop bench, tt).
``vcm`` is now held at ``vdd`` in sleep, so the same step lands the switch nodes near
mid-supply, and they swing between 0.02 and 1.51 V at ff_hot, code 0.

Stop bench reference run
------------------------

The stop bench's first reference run ended at 85 ns, too early for the ninth
``clk_div`` rise that it measured, and the failed measure voided every phase run. The
reference run now lasts 100 ns and takes the period from four divided periods.
