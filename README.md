# SIALO

SIALO is a 2 GHz LC oscillator hard macro in SKY130 at 1.8 V. It is the clock source of
a processor that gates its PLL off between bursts of work, so it must wake from sleep to
a clean clock quickly. When `en` rises, a one-shot charges the tail mirror to a start
current that the latched `code` and `range` set and holds the coupled NMOS gates at
their bias while the tank's common mode settles. The gates are then released, a kick
unbalances the tank so that oscillation grows from a known amplitude, an amplitude loop
raises or trims the tail toward its target swing, and a peak
detector whose comparator is clocked by the divided clock raises `ready` once the
amplitude has held above its threshold for four divided periods. Because the comparator
runs on `clk_div`, `ready` can't rise before the divider runs. A test block counts
divided edges against a 100 MHz tester clock, so that a tester reads a count in place of
probing a 2 GHz pin. `range` selects the 2.0 GHz range (0) or the 2.4 GHz range (1),
by switching a unit of about 0.7 pF a side out of the tank.

```
            iref   en  code[2:0]  range
              |     |     |          |
      +-------v-----v-----v----------v-------------------+
      | sialo_core                                        |
      |   sialo_gm: NMOS/PMOS cross-coupled pair,         |
      |             NMOS tail mirror, fast start, gating  |
      |   sialo_bank: 3-bit binary MIM bank, range unit   |
      +-------+-------------------------+-----------------+
              | outp              outn  |
              +---[ sialo_spiral ]------+     (outside the core)
              |                         |
   sialo_kick +                         +--> sialo_buffer --> sialo_divider (TSPC /8) --> clk_div
              |                         |                              |
              +-------------------------+--> sialo_detector <---------+  --> ready
                                             (peak detector, StrongARM comparator,
                                              four-period qualifier, ready latch,
                                              start current and amplitude loop)

   sialo_test (SystemVerilog): clk_ref, test, gate_long, clk_div, ready -> count, done, sdo, sdo_valid
```

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions, electrical
characteristics, wake, stop and test-mode timing, the model's use and the layout.

## Results

The whole-circuit benches (wake, tune, sleep, count, stop, model and noise) simulate the
drawn core as Magic extracts it from `layout/sialo_core.tcl`, with its wiring
capacitance, and the other four blocks as schematics with the top level's wire loads.
From commit 898b174 on, each group of parallel gate fingers in that extraction is
simulated as one device with `m` (`layout/fingers.py`, written by `make extracted`), which
gave the same figures at tt in about half the CPU time; the design notes compare the
two. The figures below come from runs on the unmerged netlist.
The divider and threshold benches simulate the schematic buffer, divider and detector
with the extracted core as the load on their bias, through a stand-in of the tank's
impedance. signoff's own table marks every row "on the schematic", because four of the
five blocks are schematics; the core in those runs is the extracted netlist. Every
figure is the worst over `qscale` 1 and 0.7 and the codes that the row names, from
`signoff run signoff/sialo.toml` in the working tree at commit 21156d0
(`build/signoff/sialo/spec/values.csv`), except where a later single-bench run is named
below the table. The specification's limit and the status are in the last columns;
rows that aren't met are listed in `signoff/pending`.

| Row | tt | ss_cold | ss_hot | ff_hot | fs_hot | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Enable to ready (wake) | 47.7 ns | 66.5 ns | 84.3 ns | 40.0 ns | 80.1 ns | 100 ns at most | extracted | met |
| Enable to ready, 8 mismatch samples, code 7, qscale 0.7 (wake) | 48.8 ns | | | | | 100 ns at most | extracted | met |
| Divided edges missed after ready (wake), also over the mismatch samples | 0 | 0 | 0 | 0 | 0 | 0 | extracted | met |
| Start-up to 90% of steady amplitude (wake, stretch) | 34.9 ns | | | | | 50 ns at most, tt | extracted | met |
| Running current (wake) | 2.94 mA | | | | | 8 mA at most, tt | extracted | met |
| Differential swing, peak (tune); none given at ss_hot and fs_hot, where the tune bench reads it during the amplitude loop's overshoot, so it overstates the settled swing there | 0.838 V | 0.720 V | none | 0.968 V | none | 0.6 V at least | extracted | met |
| Frequency at code 0 (tune) | 2.232 GHz | 2.114 GHz | 2.089 GHz | 2.328 GHz | 2.092 GHz | 2.0 GHz at least | extracted | met |
| Frequency at code 7 (tune) | 1.733 GHz | 1.632 GHz | 1.621 GHz | 1.826 GHz | 1.623 GHz | 2.0 GHz at most | extracted | met |
| Sleep current, reference off, after a wake, codes 0 and 7 (sleep) | | | | 3.34 uA | | 5 uA at most, ff_hot | extracted | met |
| Sleep current in the 2.4 GHz range, code 0 (sleep) | | | | 3.71 uA | | 5 uA at most, ff_hot | extracted | met |
| Model frequency against the transistors, codes 0, 4 and 7 (model) | | 0.392% | | | | 1% at most | model against extracted | met |
| Committed model corner files against the transistors, codes 0, 4 and 7, qscale 1 (model) | 0.370% | 0.373% | 0.437% | 0.443% | | 1% at most | model against extracted | met |
| Divider ratio at 3.0 GHz, buffer and divider (divider) | | 7.9993 | 7.9998 | 8.0022 | 8.0001 | 7.99 to 8.01 | schematic | met |
| Detector threshold over the lowest clean swing (threshold) | 2.52 times | 1.56 times | 1.83 times | 2.00 times | 2.48 times | 1.3 at least | schematic | met |
| Detector threshold (threshold) | 0.411 V | 0.368 V | 0.388 V | 0.464 V | 0.380 V | 0.48 V at most | schematic | met |
| Highest device voltage, five blocks, 100 C (stop) | | | | 2.247 V | | 1.98 V at most, ff_hot | extracted | pending |
| Amplitude loop: overshoot after a wake (wake) | 18.8% | 24.8% | 33.9% | 23.3% | 39.8% | 20% at most | extracted | pending |
| Amplitude loop: settling after a wake (wake) | 69.7 ns | 84.0 ns | 101.4 ns | 66.6 ns | 97.2 ns | 60 ns at most | extracted | pending |
| Amplitude loop: overshoot after a 20% step of `iref` (wake) | 5.6% | 2.7% | 1.7% | 3.5% | 2.4% | 20% at most | extracted | met |
| Amplitude loop: settling after the step (wake) | 12.3 ns | 0 ns | 0 ns | 0 ns | 0 ns | 40 ns at most | extracted | met |
| Phase noise at 1 MHz offset, Leeson estimate (noise, stretch) | -115.2 dBc/Hz | | | | | -110 dBc/Hz at most, tt | extracted, estimate | met |
| Routing, antenna and DRC violations of the test logic (flow) | 0 | | | | | 0 | routed layout | met |
| Worst setup slack of the test logic at 2.6 ns, slow and fast corners (flow) | 0.169 ns | | | | | 0 ns at least | routed layout | met |
| Worst hold slack of the test logic, slow and fast corners (flow) | 0.010 ns | | | | | 0 ns at least | routed layout | met |
| Failed cases of the logic bench (logic) | 0 | | | | | 0 | model and RTL | met |
| Output bits unknown after reset (logic) | 0 | | | | | 0 | RTL | met |

The sleep figures are from `signoff sim signoff/sialo.toml sleep --corner ff_hot` after the
slice and boost switches were made l 0.18 (see the design notes), and the model figure from
`signoff sim ... model --corner ss_cold --at qscale=1` after the model's tank run was
lengthened; in the run at 21156d0 the sleep row read 360.6 uA and the model, count and
stop rows gave no figure at some corners, for the reasons in the design notes. The count
and stop rows, and the device voltage at 0 C, are therefore taken from the clean-clone CI
run named under CPU time. The 2.4 GHz range's rows are in the datasheet: code 0 at
2.484 GHz at least (ss_hot), code 7 at 1.999 GHz at most (ff_hot) and `ready` at 79.2 ns
(ss_hot, code 7) and 39.6 ns (ff_hot, code 0), all met. Its swing row is met too, but no
figure is given: the tune bench reads it at ss_hot, code 7, qscale 0.7 during the
amplitude loop's overshoot, so it overstates the settled swing. That range's device
voltage is under the 2.0 GHz range's at both temperatures (see the design notes), so only
the 2.0 GHz range's device-voltage rows run; they are pending.

The resistive configuration, `signoff run signoff/sialo_rc.toml`, runs the macro with the
core extracted with its wiring resistance at ss_hot, qscale 0.7. At 21156d0 it met the
code-0 frequency (2.0 GHz at least) and swing (0.818 V, read by the tune bench at ss_hot
as above, so it may also fall in the loop's overshoot), and the tank did not start at
code 7, so its ready, clean-clock, swing and code-7 rows are pending. The crossings of
the ranges and the sf corner were run once outside CI and are in the design notes.

The model row compares the real-number model, with its parameters taken from block
simulations at the same corner, against the whole macro's tank frequency at codes 0, 4
and 7. The committed corner files' row compares the files in `model/corners`, which a
chip team includes, with the same transistor frequencies; its figures are from the model
bench runs that wrote those files (`signoff sim signoff/sialo.toml model --corner CORNER
--at qscale=1` at commit 6d68fdc), which the files' first lines name. The logic and flow rows come from command benches with no corner. The logic bench
runs `sialo_test` around the model at the ss_hot and ff_hot parameters and codes 0 and 7,
and beside it the directed cases of `tests/rtl/sialo_test_tb.sv`. The flow runs the stock
OpenROAD flow on sky130hd with `clk_div` at 2.6 ns and `clk_ref` at 10 ns, and times the
routed layout with one corner loaded at a time (ss, 100 C, 1.60 V with the maximum RC and
ff, -40 C, 1.95 V with the minimum RC) and a 5% derate. The phase-noise figure is an
estimate, because ngspice has no periodic noise analysis. It is Leeson's expression on
`.noise` of the running tank at code 0, which gives the higher figure of codes 0 and 7.
Its method, its parts and what it leaves out are in `doc/design_notes.rst`.

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of
the project. From the CI run at 4b31373, before the changes of the start and loop,
except the bank fault's figure, which is the committed corner files' error in that
fault's runs of the clean-clone CI run at a792b22 (which aimed it at `model_frequency`,
3.24 to 3.51% there, over ten model runs in place of four):

| Fault | Patch | Caught by | Figure with the fault |
|---|---|---|---|
| Last divider stage fed back from the wrong phase | `divider_wrong_phase.patch` | `divider_ratio` | 4 periods at every corner |
| `gate_long` decoded inverted | `gate_long_inverted.patch` | `logic_bench` | 34 failures |
| Bank bit 2 built from three units, in the layout script and the schematic | `bank_msb_three_units.patch` | `model_corner_files` | 3.78 to 3.97% at tt, ss_cold, ss_hot and ff_hot, qscale 1 |
| A unit of bank bit 1 wired to bit 2 in the layout script | `bank_bit1_to_bit2.patch` | lvs of `signoff/sialo_core.toml` | port code1 lacks one nfet and one pfet gate, which port code2 has |

The drawn core, `signoff run signoff/sialo_core.toml`, passes KLayout's and Magic's DRC
and LVS against `cells/sialo_core.spice`, and its own bench gives the tank frequency at
code 0 at every corner (2.091 GHz at ss_hot, qscale 0.7, from `signoff sim
signoff/sialo_core.toml core --corner ss_hot` at 21156d0) and the two tank nodes'
capacitance, which must agree within 1% (0.07% there); its area is 38178 um2.
The layout, drawn by `make layout` and pictured by `klayout -zz -r layout/plot.py`:

![sialo_core layout](doc/sialo_core.png)

## CPU time

CPU time of one run of each bench, and the number of runs that CI makes. The wake, tune,
sleep, count, stop, threshold, model and core figures are the wall time of one `signoff
sim` on the merged core netlist of commit 898b174, each run while three to five others
shared the machine; the divider, noise, logic, flow and resistive figures are from the
commits that last changed those runs (the design notes give the divider's and the
resistive runs, ff3a719 and 8f6b622 the noise, logic and flow ones).

| Bench | CPU time of one run | Runs in CI |
|---|---|---|
| wake | 151 s at tt | 30: 20 at the corners, 8 mismatch samples, 2 in the 2.4 GHz range |
| tune | 61 to 67 s | 25, 5 of them in the 2.4 GHz range |
| sleep | 308 s, a wake then sleep (at ff_hot) | 3: codes 0 and 7, and code 0 in the 2.4 GHz range |
| count | 398 s, 300 ns | 10 |
| stop | 640 s at tt, 75 ns wakes; longer at ss_hot with 110 ns wakes | 10: 8 for the stop rows (tt, ss_cold and ff_hot at code 0 and ss_hot at code 7, each with the reference off and held), 2 for the device voltage at code 0 in the 2.0 GHz range, at 100 and 0 C |
| threshold | 296 s at ss_cold | 5 |
| divider | 40 to 48 s | 8, four for its planted fault |
| model | 322 to 387 s | 14, four for its planted fault |
| noise | 40 to 55 s | 2 |
| logic | 11 s | 2, one for its planted fault |
| flow | 161 s, with `NUM_CORES=3` | 1 |
| core (`sialo_core.toml`) | 173 s at ss_hot | 10 |
| wake and tune (`sialo_rc.toml`) | about 300 s each, fingers not merged | 3 |

The clean-clone run of `.ci/run` at commit a792b22, with an empty `HOME`, the core simulated
finger by finger and the configurations run one after another, passed with exactly the
pending rows failing in 2 h 41 min of wall time and 867 CPU minutes; the results above
take its count, stop and 0 C device-voltage figures. At 11561d2 CI did not finish within
its 120 minutes. The clean-clone run at 13005e3, with an empty `HOME`, the merged core
netlist and the configurations side by side as `make signoff` runs them, passed: SIGNOFF
OPEN for `signoff/sialo.toml` and `signoff/sialo_rc.toml` with exactly their pending rows
failing, and SIGNOFF PASS for `signoff/sialo_core.toml`. It took 1 h 29 min of wall time
and 577 CPU minutes (`/usr/bin/time -v`): 70 minutes for the spec group of
`signoff/sialo.toml` and 18 for its faults group, most of which is the bank fault's four
model runs on the two cores that signoff gives each fault, while the spec groups of
`signoff/sialo_core.toml` (22 minutes) and `signoff/sialo_rc.toml` (15 minutes) ran
beside the first on two more cores. That is about three times the 30 minutes aimed at.

## Datasheet plots

The datasheet has no plots of the present design. The frequency, swing and wake plots
drawn from runs at commit 2a49e69 were withdrawn with their data file, because the
circuits have changed since and no later run kept the tune sweep and the wake waveform
that they need. `doc/plots.py collect --commit COMMIT FOLDERS` writes a data file,
`doc/plots.csv`, from the `spec/values.csv` of such runs (the tune bench at codes 0 to 7
with qscale 1 and at codes 0 and 7 with qscale 0.7 at each corner, and a wake at tt,
code 0, qscale 1), refuses runs whose circuits or benches have changed since, and names
the runs in the file's first line; `/usr/bin/python3 doc/plots.py plot --wake WAKE_TXT`
draws the plots from it and from the wake's waveform. Drawing needs matplotlib
(`apt-get install -y python3-matplotlib`), which neither the tests nor CI use.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `sialo.spice` with the inter-block wire loads |
| `spiral/spiral.py` | the spiral's inductance, series resistance and oxide capacitance; writes `spiral/sialo_spiral.spice` |
| `rtl/` | the test logic and its one-vector wrapper for d_cosim |
| `model/` | the real-number model and its corner files |
| `layout/` | `sialo_core.tcl`, the Magic script that draws the core, `fingers.py`, which merges the parallel fingers of its extraction, and `plot.py`, which pictures it |
| `flow/` | the OpenROAD flow's configuration and constraints for the test logic, and `flow.py`, which runs the flow, times each corner and reads the reports |
| `benches/` | ngspice decks and the scripts that measure their waveforms, and the Icarus bench of the test logic |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `signoff/once/` | configurations of the runs made once outside CI: the crossings of the ranges and the core's operating point |
| `tests/` | pytest tests, the Icarus tests of the test logic and the model, the cosimulation smoke deck and the planted faults |
| `doc/` | the datasheet, design review and design notes, the layout picture, and `plots.py`, which draws the datasheet's plots from a run's figures |

## Use

The project needs ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, Magic,
Netgen, KLayout, OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with numpy and pytest,
the SKY130 kit under `PDK_ROOT`, and the sign-off command `signoff`. Redrawing the
datasheet plots also needs matplotlib (`apt-get install -y python3-matplotlib`), which
neither the tests nor CI use. Only a last line of SIGNOFF PASS from `signoff run` is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, two commands do all the set-up and work:

    make wake      # builds the spiral model, the drawn core and its netlist, and runs a wake at the typical corner
    .ci/run        # installs the packages, then make check: tests and signoff run

`make wake` runs the wake bench once, at tt, code 0 and qscale 1, through
`signoff/job/wake.toml`, and exits 0 when the specification's wake rows (`ready` time,
no missed edge, running current, start-up) are met. In a clean clone at f81ea29 it took
2.5 CPU minutes, the build included, and gave `ready` at 40.878 ns. The project's
amplitude-loop and 2.4 GHz rows of the same bench are judged in `make check`.

`make check` runs pytest, the Icarus tests of the test logic and of the model, a Verilator read
of the model with every corner file, the cosimulation smoke deck,
`signoff run` on each configuration in `signoff/` (the first on every core, the others after
each other on two more cores beside it), and prints `signoff/pending`. The macro's cells and
benches are in `signoff/sialo.benches.toml`, which `signoff/sialo.toml` and the main job share.
