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

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions, electrical
characteristics, wake, stop and test-mode timing, the model's use and the layout.

## Results

The whole-circuit benches (wake, tune, sleep, count, stop, model and noise) simulate the
drawn core as Magic extracts it from `layout/sialo_core.tcl`, with its wiring
capacitance, and the other four blocks as schematics with the top level's wire loads.
The divider and threshold benches simulate schematic blocks only (buffer, divider and
detector, which are not drawn). signoff's own table marks every row "on the schematic",
because four of the five blocks are schematics; the core in those runs is the extracted
netlist. Every figure is the worst over `qscale` 1 and 0.7 and the codes that the row
names, from `signoff run signoff/sialo.toml` in the clean-clone run of `.ci/run` at
commit 4b31373 (`build/signoff/sialo/spec/values.csv`). The specification's limit and
the status are in the last columns; rows that aren't met are listed in `signoff/pending`.

| Row | tt | ss_cold | ss_hot | ff_hot | Limit | Source | Status |
|---|---|---|---|---|---|---|---|
| Enable to ready (wake) | 31.2 ns | 40.2 ns | 50.9 ns | 24.5 ns | 100 ns at most | extracted | met |
| Enable to ready, 8 mismatch samples, code 7, qscale 0.7 (wake) | 34.6 ns | | | | 100 ns at most | extracted | met |
| Divided edges missed after ready (wake), also over the mismatch samples | 0 | 0 | 0 | 0 | 0 | extracted | met |
| Start-up to 90% of steady amplitude (wake, stretch) | 14.3 ns | | | | 50 ns at most, tt | extracted | met |
| Running current (wake) | 3.07 mA | | | | 8 mA at most, tt | extracted | met |
| Differential swing, peak (tune) | 0.925 V | 0.800 V | 0.722 V | 0.996 V | 0.6 V at least | extracted | met |
| Frequency at code 0 (tune) | 2.288 GHz | 2.162 GHz | 2.148 GHz | 2.381 GHz | 2.0 GHz at least | extracted | met |
| Frequency at code 7 (tune) | 1.752 GHz | 1.648 GHz | 1.640 GHz | 1.845 GHz | 2.0 GHz at most | extracted | met |
| Sleep current, reference off (sleep) | | | | 2.78 uA | 5 uA at most, ff_hot | extracted | met |
| 8-period count against the tank frequency (count) | 0.122 counts | 0.705 counts | 0.600 counts | 0.187 counts | 1 count at most | extracted | met |
| Model frequency against the transistors, codes 0, 4 and 7 (model) | 0.625% | 0.422% | 0.459% | 0.665% | 1% at most | model against extracted | met |
| Divider ratio, buffer and divider alone (divider) | 7.9999 | 8.0000 | 7.9998 | 8.0000 | 7.99 to 8.01 | schematic | met |
| Detector threshold over the lowest clean swing (threshold) | 2.77 times | 1.55 times | 1.99 times | 2.15 times | 1.3 at least | schematic | met |
| Detector threshold (threshold) | 0.410 V | 0.366 V | 0.387 V | 0.462 V | 0.48 V at most | schematic | met |
| Highest device voltage, five blocks, 100 C (stop) | | | | 2.30 V | 1.98 V at most, ff_hot | extracted | pending |
| Highest device voltage, five blocks, 0 C (stop) | | | | 2.29 V | 1.98 V at most, ff_hot | extracted | pending |
| Shortest `clk_div` high pulse at a stop (stop) | 0.513 periods | 0.516 periods | | 0.513 periods | 0.45 at least | extracted | met |
| Lead of `ready` on the last `clk_div` edge (stop) | 0.20 ns | 0.26 ns | | 0.34 ns | 0 ns at least | extracted | met |
| Stops that leave `clk_div` or `run` high (stop) | 0 | 0 | | 0 | 0 | extracted | met |
| Widest gap between stop phases (stop) | 0.198 periods | 0.243 periods | | 0.198 periods | 0.25 at most | extracted | met |
| `run` to `run_late` at sleep entry (stop) | 14.3 ns | 15.7 ns | | 11.7 ns | 10 ns at least | extracted | met |
| Code steps that slip through while running (stop) | 0 | 0 | | 0 | 0 | extracted | met |
| Amplitude loop: overshoot after a wake (wake) | 47.3% | 54.6% | 35.2% | 29.3% | 20% at most | extracted | pending |
| Amplitude loop: settling after a wake (wake) | 53.5 ns | 54.0 ns | 46.9 ns | 40.1 ns | 60 ns at most | extracted | met |
| Amplitude loop: overshoot after a 20% step of `iref` (wake) | 5.8% | 6.5% | 4.1% | 4.4% | 20% at most | extracted | met |
| Amplitude loop: settling after the step (wake) | 8.2 ns | 9.3 ns | 0.7 ns | 0.5 ns | 40 ns at most | extracted | met |
| Phase noise at 1 MHz offset, Leeson estimate (noise, stretch) | -121.3 dBc/Hz | | | | -110 dBc/Hz at most, tt | extracted, estimate | met |
| Routing, antenna and DRC violations of the test logic (flow) | 0 | | | | 0 | routed layout | met |
| Worst setup slack of the test logic, slow and fast corners (flow) | 0.547 ns | | | | 0 ns at least | routed layout | met |
| Worst hold slack of the test logic, slow and fast corners (flow) | 0.083 ns | | | | 0 ns at least | routed layout | met |
| Failed cases of the logic bench (logic) | 0 | | | | 0 | model and RTL | met |
| Output bits unknown after reset (logic) | 0 | | | | 0 | RTL | met |

The device-voltage rows take ff_hot at 100 C (`device_voltage`) and 0 C
(`device_voltage_cold`), each at codes 0 and 7. The stop bench prints the same figure at
tt (2.10 V) and ss_cold (1.984 V), where it is not judged. The highest voltages are from
the core's coupled NMOS gates to ground early in a wake, where the fast start holds them
at `vdd` and the growing swing couples them past it, and across inner nodes of the
divider's stop gate and TSPC stages, the detector's comparator and the buffer, which
clock edges couple 0.2 to 0.3 V past a rail. The wake overshoot follows from a
full-current start that the loop cannot cut within the 2 ns of growth. Both are in
`doc/design_notes.rst` with the attempts made. The ss_hot mismatch figure (61.5 ns at
most over eight samples) and the crossings of the ranges (ss at 0 C and 1.98 V, ff at
100 C and 1.62 V, and the passives against the transistors) were run once outside CI and
are in the design notes. Every locked row holds at the crossings, and the loop's rows
miss at two of them.

The model row compares the real-number model, with its parameters taken from block
simulations at the same corner, against the whole macro's tank frequency at codes 0, 4
and 7. The logic and flow rows come from command benches with no corner. The logic bench
runs `sialo_test` around the model at the ss_hot and ff_hot parameters and codes 0 and 7,
and beside it the directed cases of `tests/rtl/sialo_test_tb.sv`. The flow runs the stock
OpenROAD flow on sky130hd with `clk_div` at 3.0 ns and `clk_ref` at 10 ns, and times the
routed layout with one corner loaded at a time (ss, 100 C, 1.60 V with the maximum RC and
ff, -40 C, 1.95 V with the minimum RC) and a 5% derate. The phase-noise figure is an
estimate, because ngspice has no periodic noise analysis. It is Leeson's expression on
`.noise` of the running tank at code 0, which gives the higher figure of codes 0 and 7.
Its method, its parts and what it leaves out are in `doc/design_notes.rst`.

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of
the project. In the same CI run:

| Fault | Patch | Caught by | Figure with the fault |
|---|---|---|---|
| Last divider stage fed back from the wrong phase | `divider_wrong_phase.patch` | `divider_ratio` | 4 periods at every corner |
| `gate_long` decoded inverted | `gate_long_inverted.patch` | `logic_bench` | 34 failures |
| Bank bit 2 built from three units, in the layout script and the schematic | `bank_msb_three_units.patch` | `model_frequency` | 3.35 to 3.70% at every corner and qscale |
| A unit of bank bit 1 wired to bit 2 in the layout script | `bank_bit1_to_bit2.patch` | lvs of `signoff/sialo_core.toml` | port code1 lacks one nfet and one pfet gate, which port code2 has |

The drawn core, `signoff run signoff/sialo_core.toml`, passes KLayout's and Magic's DRC
and LVS against `cells/sialo_core.spice`, and its own bench gives the tank frequency at
code 0 at every corner (2.144 GHz at the worst corner); its area is 30153 um2.
The layout, drawn by `make layout` and pictured by `klayout -zz -r layout/plot.py`:

![sialo_core layout](doc/sialo_core.png)

## CPU time

CPU time of one run of each bench, taken by `/usr/bin/time` around `signoff sim
signoff/sialo.toml BENCH --corner tt` while other runs shared the machine, and the
number of runs that CI makes. The wake, tune, sleep, count, stop, threshold, divider and
model runs were made on the decks of the CI commit (at commits b4a202b and 2a49e69), the
noise, logic and flow runs at the commits that added those benches (ff3a719 and
8f6b622), whose decks and scripts run the same simulations at the CI commit.

| Bench | CPU time of one run | Runs in CI |
|---|---|---|
| wake | 92 s (code 7, qscale 0.7) | 24: 16 at the corners, 8 mismatch samples |
| tune | 42 s | 16 |
| sleep | 15 s (at ff_hot) | 2 |
| count | 109 s | 8 |
| stop | 309 s, nine wakes and stops in one transient | 6 |
| threshold | 74 s | 4 |
| divider | 28 s | 8, four for its planted fault |
| model | 104 s | 16, eight for its planted fault |
| noise | 40 to 55 s | 2 |
| logic | 11 s | 2, one for its planted fault |
| flow | 161 s, with `NUM_CORES=3` | 1 |

The clean-clone run of `.ci/run` at commit 4b31373, with an empty `HOME`, took 1391 s of
wall time and 140 CPU minutes on 8 cores (`/usr/bin/time -v`), and ended SIGNOFF OPEN
for `signoff/sialo.toml`, with exactly the `sialo:spec` rows of `signoff/pending`
failing, and SIGNOFF PASS for `signoff/sialo_core.toml`. The runs at ff1ac0e and 6c328f1,
before the last changes to the bench scripts' readers, gave the same figures in 1445 and
1377 s.

## Datasheet plots

The datasheet's plots are drawn by `/usr/bin/python3 doc/plots.py plot --wake WAKE_TXT`
from `doc/plots.csv` and from the waveform of one wake run, which is not kept. `doc/plots.py
collect --commit COMMIT FOLDERS` writes `doc/plots.csv` from the `spec/values.csv` of the
runs, refuses runs whose circuits or benches have changed since, and names the runs in
the file's first line. The committed plots come from runs at commit 2a49e69: the tune
bench at codes 0 to 7 with qscale 1 and at codes 0 and 7 with qscale 0.7 at each corner,
and a wake at tt, code 0, qscale 1. Drawing needs matplotlib
(`apt-get install -y python3-matplotlib`), which neither the tests nor CI use.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `sialo.spice` with the inter-block wire loads |
| `spiral/spiral.py` | the spiral's inductance, series resistance and oxide capacitance; writes `spiral/sialo_spiral.spice` |
| `rtl/` | the test logic and its one-vector wrapper for d_cosim |
| `model/` | the real-number model and its corner files |
| `layout/` | `sialo_core.tcl`, the Magic script that draws the core, and `plot.py`, which pictures it |
| `flow/` | the OpenROAD flow's configuration and constraints for the test logic, and `flow.py`, which runs the flow, times each corner and reads the reports |
| `benches/` | ngspice decks and the scripts that measure their waveforms, and the Icarus bench of the test logic |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `signoff/once/` | configurations of the runs made once outside CI: the crossings of the ranges and the core's operating point |
| `tests/` | pytest tests, the Icarus tests of the test logic and the model, the cosimulation smoke deck and the planted faults |
| `doc/` | the datasheet, design review and design notes, the layout picture, and the datasheet plots with `plots.py`, which draws them, and its data file `plots.csv` |

## Use

The project needs ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, Magic,
Netgen, KLayout, OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with numpy and pytest,
the SKY130 kit under `PDK_ROOT`, and the sign-off command `signoff`. Redrawing the
datasheet plots also needs matplotlib (`apt-get install -y python3-matplotlib`), which
neither the tests nor CI use. Only a last line of SIGNOFF PASS from `signoff run` is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, two commands do all the set-up and work:

    make wake      # builds the spiral model and the drawn core, and runs a wake at the typical corner
    .ci/run        # installs the packages, then make check: tests and signoff run

`make check` runs pytest, the Icarus tests of the test logic and of the model, a Verilator read
of the model with every corner file, the cosimulation smoke deck,
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.
