# SIALO

SIALO is a 2 GHz LC oscillator hard macro in SKY130 at 1.8 V. It is the clock source of
a processor that gates its PLL off between bursts of work, so it must wake from sleep to
a clean clock quickly. When `en` rises, a one-shot precharges the tail mirror, a kick
unbalances the tank so that oscillation grows from a known amplitude, and a peak
detector whose comparator is clocked by the divided clock raises `ready` once the
amplitude has held above its threshold for four divided periods. Because the comparator
runs on `clk_div`, `ready` can't rise before the divider runs. A test block counts
divided edges against a 100 MHz tester clock, so that a tester reads a count in place of
probing a 2 GHz pin.

```
            iref   en  code[2:0]
              |     |     |
      +-------v-----v-----v------------------------------+
      | sialo_core                                        |
      |   sialo_gm: NMOS/PMOS cross-coupled pair,         |
      |             NMOS tail mirror, fast start, gating  |
      |   sialo_bank: 3-bit binary MIM bank, NMOS switches|
      +-------+-------------------------+-----------------+
              | outp              outn  |
              +---[ sialo_spiral ]------+     (outside the core)
              |                         |
   sialo_kick +                         +--> sialo_buffer --> sialo_divider (TSPC /8) --> clk_div
              |                         |                              |
              +-------------------------+--> sialo_detector <---------+  --> ready
                                             (peak detector, StrongARM comparator,
                                              four-period qualifier, ready latch)

   sialo_test (SystemVerilog): clk_ref, test, gate_long, clk_div, ready -> count, done, sdo, sdo_valid
```

## Results

Every figure below is from the schematic (no extracted layout yet), made by
`signoff sim signoff/sialo.toml BENCH --corner CORNER`, and is the worst over `qscale`
1 and 0.7 and the codes that the row names. The specification's limit is in the last
column. Rows that aren't met are listed in `signoff/pending`.

| Row | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Enable to ready (wake) | 26.7 ns | no ready at code 7, qscale 0.7 | 37.5 ns | 20.2 ns | 100 ns at most |
| Enable to ready, 8 mismatch samples (wake) | 26.8 ns | no ready | 37.6 ns | 24.4 ns | 100 ns at most |
| Divided edges missed after ready (wake) | 0 | 0 at code 0, none judged at code 7, qscale 0.7 | 0 | 0 | 0 |
| Start-up to 90% of steady amplitude (wake, stretch) | 7.9 ns | | | | 50 ns at most |
| Running current (wake) | 3.94 mA | | | | 8 mA at most |
| Differential swing, peak (tune) | 1.54 V | 0 V at code 7, qscale 0.7 | 0.83 V | 1.62 V | 0.6 V at least |
| Frequency at code 0 (tune) | 2.393 GHz | 2.304 GHz | 2.294 GHz | 2.475 GHz | 2.0 GHz at least |
| Frequency at code 7 (tune) | 1.810 GHz | 1.718 GHz | 1.714 GHz | 1.903 GHz | 2.0 GHz at most |
| Sleep current, reference off (sleep) | 0.0071 uA | | | 2.53 uA | 5 uA at most, ff_hot |
| 8-period count against the tank frequency (count) | 0.06 counts | 0.95 counts | 0.05 counts | 0.24 counts | 1 count at most |
| Divider ratio, buffer and divider alone (divider) | 7.99996 | 7.9975 | 8.0014 | 8.0002 | 7.99 to 8.01 |
| Highest device voltage, wake and sleep entry (stop) | 1.91 V | | | 2.14 V | 1.98 V at most |
| Shortest `clk_div` high pulse at a stop (stop) | 0.515 periods | | | 0.516 periods | 0.45 at least |
| Lead of `ready` on the last `clk_div` edge (stop) | 0.35 ns | | | 0.36 ns | 0 ns at least |

At ss_cold (1.62 V, 0 C) the balanced core stack passes only 0.32 mA (an operating point
of the core at that corner), so at code 7 the pair's small-signal transconductance barely
covers the tank loss, and the tank that the kick starts decays at the derated Q. At
ff_hot, code 0, the voltage-limited tank swings each node past the 1.98 V supply, to
2.10 V in steady running and 2.14 V just after `en` falls (stop bench). Both are open,
with the causes in `doc/design_notes.rst`.

CPU time of each bench's run at tt, all its runs together, taken by `/usr/bin/time`
around `signoff sim signoff/sialo.toml BENCH --corner tt` (for wake, around `make wake`):

| Bench | Runs | CPU time | Wall time, 8 cores |
|---|---|---|---|
| wake | 4, and 8 mismatch samples | 1441 s | 250 s |
| tune | 4 | 157 s | 42 s |
| sleep | 2 | 18 s | 9 s |
| count | 2 | 269 s | 135 s |
| stop | 1, with the reference and eight stops in turn | 525 s | 544 s |
| divider | 1 | 22 s | 22 s |

The clean-clone run of `.ci/run` at commit 0f3f045 took 1001 s of wall time and 86 CPU
minutes on 8 cores, of which `signoff run` took 989 s. It runs the mismatch rows at tt
alone, and the other corners' mismatch figures above are from `signoff sim` at those
corners.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | reference current, 100 uA nominal |
| en | input | 1 runs, 0 sleeps |
| code0, code1, code2 | input | bank code, 0 is the highest frequency, set before `en` rises |
| outp, outn | inout | tank nodes, to the spiral terminals |
| clk_div | output | tank frequency divided by 8, held low in sleep |
| ready | output | high once the clock is clean, cleared by `en` low |

The test logic (`rtl/sialo_test.sv`) has these ports:

| Port | Direction | Description |
|---|---|---|
| clk_ref | input | 100 MHz tester clock |
| test | input | 1 runs one count, 0 holds the logic in reset |
| gate_long | input | 0 gates over 8 `clk_ref` periods, 1 over 1024, sampled when the gate opens |
| clk_div, ready | input | from the macro |
| count[11:0] | output | last count, saturating at 4095 |
| done | output | count valid |
| sdo, sdo_valid | output | serial count, MSB first, one bit per `clk_ref` period while `sdo_valid` is high |

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `sialo.spice` with the inter-block wire loads |
| `spiral/spiral.py` | the spiral's inductance, series resistance and oxide capacitance; writes `spiral/sialo_spiral.spice` |
| `rtl/` | the test logic and its one-vector wrapper for d_cosim |
| `benches/` | ngspice decks and the scripts that measure their waveforms |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the Icarus test of the test logic, and the cosimulation smoke deck |
| `doc/` | design review and design notes |

## Use

The project needs ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog,
Python 3 with numpy and pytest, the SKY130 kit under `PDK_ROOT`, and the sign-off
command `signoff`. Only a last line of SIGNOFF PASS from `signoff run` is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, two commands do all the set-up and work:

    make wake      # builds the spiral model and runs a wake at the typical corner
    .ci/run        # installs the packages, then make check: tests and signoff run

`make check` runs pytest, the Icarus test of the test logic, the cosimulation smoke deck,
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.
