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

The whole-circuit benches (wake, tune, sleep, count, stop) simulate the drawn core as
Magic extracts it from `layout/sialo_core.tcl`, with its wiring capacitance, and the
other four blocks as schematics with the top level's wire loads. The divider and
threshold benches simulate schematic blocks only (buffer, divider and detector, which are
not drawn). Every figure is the worst over `qscale` 1 and 0.7 and the codes that the row
names, from `signoff sim signoff/sialo.toml BENCH --corner CORNER` on this commit's
circuits and benches (the wake bench with `--samples 0`, its mismatch rows with
`--at code=7 --at qscale=0.7 --samples 8`). The specification's limit and the status are
in the last columns; rows that aren't met are listed in `signoff/pending`.

| Row | tt | ss_cold | ss_hot | ff_hot | Limit | Source | Status |
|---|---|---|---|---|---|---|---|
| Enable to ready (wake) | 31.2 ns | 40.2 ns | 51.2 ns | 24.5 ns | 100 ns at most | extracted | met |
| Enable to ready, 8 mismatch samples, code 7, qscale 0.7 (wake) | 34.9 ns | | 61.5 ns, outside CI | | 100 ns at most | extracted | met |
| Divided edges missed after ready (wake), also over the mismatch samples | 0 | 0 | 0 | 0 | 0 | extracted | met |
| Start-up to 90% of steady amplitude (wake, stretch) | 14.3 ns | 23.8 ns | 30.4 ns | 10.0 ns | 50 ns at most, tt | extracted | met |
| Running current (wake) | 3.07 mA | 3.10 mA | 3.88 mA | 3.38 mA | 8 mA at most, tt | extracted | met |
| Differential swing, peak (tune) | 0.925 V | 0.800 V | 0.723 V | 0.996 V | 0.6 V at least | extracted | met |
| Frequency at code 0 (tune) | 2.291 GHz | 2.165 GHz | 2.151 GHz | 2.384 GHz | 2.0 GHz at least | extracted | met |
| Frequency at code 7 (tune) | 1.754 GHz | 1.649 GHz | 1.641 GHz | 1.847 GHz | 2.0 GHz at most | extracted | met |
| Sleep current, reference off (sleep) | 0.0082 uA | | | 2.78 uA | 5 uA at most, ff_hot | extracted | met |
| 8-period count against the tank frequency (count) | 0.122 counts | 0.705 counts | 0.600 counts | 0.187 counts | 1 count at most | extracted | met |
| Divider ratio, buffer and divider alone (divider) | 7.9999 | 8.0000 | 7.9998 | 8.0000 | 7.99 to 8.01 | schematic | met |
| Detector threshold over the lowest clean swing (threshold) | 2.77 times | 1.55 times | 1.99 times | 2.61 times | 1.3 at least | schematic | met |
| Detector threshold (threshold) | 0.410 V | 0.366 V | 0.387 V | 0.461 V | 0.48 V at most | schematic | met |
| Highest device voltage, five blocks (stop) | | | | 2.30 V | 1.98 V at most, ff_hot | extracted | pending |
| Shortest `clk_div` high pulse at a stop (stop) | 0.513 periods | 0.516 periods | | 0.513 periods | 0.45 at least | extracted | met |
| Lead of `ready` on the last `clk_div` edge (stop) | 0.65 ns | 0.26 ns | | 0.34 ns | 0 ns at least | extracted | met |
| Stops that leave `clk_div` or `run` high (stop) | 0 | 0 | | 0 | 0 | extracted | met |
| Widest gap between stop phases (stop) | 0.200 periods | 0.243 periods | | 0.198 periods | 0.25 at most | extracted | met |
| `run` to `run_late` at sleep entry (stop) | 14.3 ns | 15.7 ns | | 11.7 ns | 10 ns at least | extracted | met |
| Code steps that slip through while running (stop) | 0 | 0 | | 0 | 0 | extracted | met |
| Amplitude loop: overshoot after a wake (wake) | 47.3% | 54.6% | 35.0% | 29.3% | 20% at most | extracted | pending |
| Amplitude loop: settling after a wake (wake) | 53.5 ns | 54.0 ns | 46.9 ns | 40.1 ns | 60 ns at most | extracted | met |
| Amplitude loop: overshoot after a 20% step of `iref` (wake) | 5.8% | 6.5% | 4.2% | 4.4% | 20% at most | extracted | met |
| Amplitude loop: settling after the step (wake) | 8.2 ns | 9.3 ns | 0.6 ns | 0.5 ns | 40 ns at most | extracted | met |
| Model frequency against the transistors, codes 0, 4 and 7 (model) | 0.625% | 0.460% | 0.499% | 0.660% | 1% at most | model | met |
| Phase noise at 1 MHz offset, Leeson estimate (noise, stretch) | -121.3 dBc/Hz | | | | -110 dBc/Hz at most, tt | extracted | met |

The device-voltage rows take ff_hot at 100 C (`device_voltage`) and 0 C (`device_voltage_cold`), each at codes 0 and 7; the figures at tt
(2.09 V) and ss_cold (1.98 V) come from the same bench there and are not judged. The
highest voltages are from the core's coupled NMOS gates to ground early in a wake, where
the fast start holds them at `vdd` and the growing swing couples them past it, and across
inner nodes of the divider's stop gate and TSPC stages, the detector's comparator and the
buffer, which clock edges couple 0.2 to 0.3 V past a rail. The
wake overshoot follows from a full-current start that the loop cannot cut within the
2 ns of growth. Both are in `doc/design_notes.rst` with the attempts made. The ss_hot
mismatch figure and the crossings of the ranges (ss at 0 C and 1.98 V, ff at 100 C and
1.62 V, and the passives against the transistors) were run once outside CI and are in
the design notes; every locked row holds at the crossings, and the loop's rows miss at
two of them.

The test logic is judged by two command benches with no corner, from `signoff sim
signoff/sialo.toml flow --corner tt` and `signoff sim signoff/sialo.toml logic --corner
tt` at commit 8f6b622, the logic bench with the model and corner files of commit 7a7a42d.
The flow runs the stock OpenROAD flow on sky130hd with `clk_div` at 3.0 ns and `clk_ref`
at 10 ns, and times the routed layout once at each corner with a 5% derate. The logic
bench runs `sialo_test` around the model at the ss_hot and ff_hot parameters and codes 0
and 7, and beside it the directed cases of `tests/rtl/sialo_test_tb.sv` with ideal clocks.

| Row | Figure | Limit | Source | Status |
|---|---|---|---|---|
| Routing, antenna and DRC violations (flow) | 0 | 0 | routed layout | met |
| Worst setup slack, ss 100 C 1.60 V with the maximum RC (flow) | 0.547 ns | 0 ns at least | routed layout | met |
| Worst hold slack, ff -40 C 1.95 V with the minimum RC (flow) | 0.082 ns | 0 ns at least | routed layout | met |
| Failed cases of the logic bench (logic) | 0 | 0 | model and RTL | met |
| Output bits unknown after reset (logic) | 0 | 0 | RTL | met |

The other corner's slacks are larger (hold 0.288 ns at the slow corner, setup 2.121 ns at
the fast one). The planted fault `gate_long_inverted`, applied to a scratch copy, gives 34
failed cases in the same bench.

The phase-noise figure is an estimate, because ngspice has no periodic noise analysis. It is
Leeson's expression on `.noise` of the running tank at code 0, which gives the higher figure
of codes 0 and 7. Its method, its parts and what it leaves out are in `doc/design_notes.rst`.

The drawn core, `signoff run signoff/sialo_core.toml`, passes KLayout's and Magic's DRC
and LVS against `cells/sialo_core.spice`, and its own bench gives the tank frequency at
code 0 at every corner; its area is 30153 um2. The layout, drawn by `make layout` and
pictured by `klayout -zz -r layout/plot.py`:

![sialo_core layout](doc/sialo_core.png)

CPU time of each bench at tt, all its runs together, taken by `/usr/bin/time` around
`signoff sim signoff/sialo.toml BENCH --corner tt` on 8 cores, while other benches ran
beside it:

| Bench | Runs at tt | CPU time | Wall time |
|---|---|---|---|
| wake | 4, with `--samples 0` | 583 s | 289 s |
| wake, mismatch | 1 and 8 samples | 1169 s | 397 s |
| tune | 4 | 374 s | 190 s |
| sleep | 2 | 33 s | 19 s |
| count | 2 | 334 s | 176 s |
| stop | 1, nine wakes and stops in one transient | 443 s | 450 s |
| threshold | 1 | 92 s | 92 s |
| divider | 1 | 37 s | 37 s |
| flow | 1, both corners | 161 s | 112 s |
| logic | 1 | 11 s | 11 s |
| noise | 2 | 109 s | 109 s |
| model | 2, with `-j 1` | 273 s | 272 s |

A model run took 132 to 153 s of CPU time at the four corners, of which the drive takes
about 70 s and the three tank runs about 80 s. CI runs the row at four corners and two
values of `qscale`, and the planted fault reruns it, so the model bench adds about 37 CPU
minutes to CI. This has not been measured in a CI run.

The clean-clone run of `.ci/run` at commit 2e8c8cb, with an empty `HOME`, took 1536 s of
wall time and 186 CPU minutes on 8 cores (`/usr/bin/time -v`), and ended SIGNOFF OPEN for
`signoff/sialo.toml`, with exactly the `sialo:spec` rows of `signoff/pending` failing, and
SIGNOFF PASS for `signoff/sialo_core.toml`. It runs the
device-voltage row at ff_hot alone, the stop rows at three corners and the mismatch rows
at tt alone, and each of its worst figures equals the worst of the table above. Its
planted faults were caught: the divider's wrong phase by `divider_ratio`, and a unit of
bank bit 1 wired to bit 2 by lvs.

## Datasheet plots

The plots are drawn from `doc/plots.csv` and from the waveform of one wake run by
`/usr/bin/python3 doc/plots.py plot --wake WAKE_TXT`, and `doc/plots.py collect` writes
`doc/plots.csv` from the runs' `spec/values.csv`. The runs were made on the extracted core
at commit ccfd9a1, one corner at a time, outside CI:
`signoff sim signoff/sialo.toml tune --corner CORNER --at code=0,1,2,3,4,5,6,7 --at qscale=1`,
the same with `--at code=0,7 --at qscale=0.7`, and `signoff sim signoff/sialo.toml wake
--corner tt --at code=0 --at qscale=1 --samples 0`. Each tune run at eight codes took 730 to
960 CPU seconds, each at two codes 170 to 215, and the wake 145.

![Frequency against code](doc/frequency.png)

Tank frequency in GHz against code, tune bench, qscale 1:

| Corner | Code 0 | Code 1 | Code 2 | Code 3 | Code 4 | Code 5 | Code 6 | Code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.293 | 2.186 | 2.092 | 2.009 | 1.935 | 1.869 | 1.809 | 1.754 |
| ss_cold | 2.172 | 2.066 | 1.974 | 1.894 | 1.823 | 1.759 | 1.702 | 1.649 |
| ss_hot | 2.163 | 2.059 | 1.967 | 1.886 | 1.816 | 1.752 | 1.694 | 1.641 |
| ff_hot | 2.386 | 2.280 | 2.186 | 2.103 | 2.030 | 1.963 | 1.902 | 1.847 |

![Swing across corners](doc/swing.png)

Differential swing (peak, V) and frequency (GHz) at codes 0 and 7, tune bench:

| Corner | Swing, code 0, qscale 1 | Swing, code 7, qscale 1 | Swing, code 0, qscale 0.7 | Swing, code 7, qscale 0.7 | Frequency, code 0, qscale 0.7 | Frequency, code 7, qscale 0.7 |
|---|---|---|---|---|---|---|
| tt | 1.132 | 0.994 | 1.056 | 0.925 | 2.291 | 1.746 |
| ss_cold | 1.032 | 0.890 | 0.961 | 0.800 | 2.165 | 1.639 |
| ss_hot | 0.983 | 0.822 | 0.911 | 0.723 | 2.151 | 1.623 |
| ff_hot | 1.179 | 1.069 | 1.128 | 0.996 | 2.384 | 1.841 |

A wake at tt, code 0, qscale 1, with `ready` 22.3 ns after `en`:

![Wake at tt](doc/wake.png)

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

## Model

`model/sialo_model.sv` is a real-number model of the macro for chip simulation. It runs in
Icarus (`iverilog -g2012`) and in Verilator with `--timing`, has the macro's ports with
`iref` as a real input and `outp`, `outn` as real outputs, and holds the tank frequency of
the latched code in `frequency` (Hz), which a testbench can read hierarchically. When `en`
rises the model latches the code and sets

    f = (1 / 2 pi) sqrt(2 / (L (C0 + code dC)) - (R / L)^2)

with the designed binary weights, code being 4 `code2` + 2 `code1` + `code0`. After the bias
delay, and once `iref` is at least 50 uA, the differential envelope starts at the kick
amplitude and grows at (G_neg - 1/R_p) / (2 C_diff), with C_diff = (C0 + code dC) / 2 and
R_p = L / (R C_diff), up to the held amplitude. `clk_div` runs at f/8, rising on tank zero
crossings, from the first divided edge after the envelope passes the threshold, and
`ready` rises four divided periods later. `en` low drops `ready` at once, lets `clk_div`
finish its high phase and holds it low, and the envelope rings down with the time constant
2 R_p C_diff. The tank nodes sit at 1.8 V in sleep and swing about a 1.1 V common mode
while running, since `vdd` and `vss` are logic inputs. A zero or negative inductance,
capacitance, kick or held amplitude, a negative unit capacitance, resistance or bias delay, a code bit that
is unknown when `en` rises, and a tank that cannot oscillate at the latched code
(2/(L C) <= (R/L)^2, or G_neg <= 1/R_p) stop the simulation with `$fatal` and a message.

| Parameter | Unit | Taken by the model bench from |
|---|---|---|
| inductance | H | `spiral/spiral.py`, the spiral terminal to terminal |
| series_resistance | ohm | `spiral/spiral.py` at the corner's `met5_rs`, the run temperature (the kit's met5 tc1 and tc2) and `qscale` |
| capacitance | F | the tank nodes at code 0, every load included, driven by a sine across them with the spiral's series branch removed (below) |
| unit_capacitance | F | the same drive at code 1, less code 0 |
| negative_conductance | S | minus the differential conductance at 2.2 GHz at the DC operating point, code 0, `en` high, the tail at its full start-up current and the spiral's series branch removed |
| bias_delay | ns | `en` to the kick, from the transistor tank at code 0 |
| kick_amplitude | V | differential peak of the first whole tank period after the kick, same run |
| held_amplitude | V | mean differential peak over the last 20 periods, averaged over codes 0, 4 and 7 |
| threshold | V | the detector's designed 0.41 V, not measured, since it sets only the model's `ready` time |

The model bench (`benches/model.py`, bench `model`) runs three simulations at the corner on
the extracted core and the schematic blocks. The transistor tank is the whole macro as in
the tune bench, woken at codes 0, 4 and 7 for 40 ns each at a 10 ps step, and its
frequency is taken over the last 20 periods. The drive runs codes 0 and 1 side by side for
32 ns: a sine of the held amplitude at 2.2 GHz is driven across the tank nodes from 3 ns,
the tail mirror's gate (`trim`) is held at its mean over the three transistor runs, and
the capacitance of each node is twice the imaginary part of the fundamental current over
the voltage, taken over the last eight periods, divided by omega. The operating point run
gives the negative conductance. The bench then writes the corner file, runs the model in Icarus at the three
codes and prints `error_pct`, the worst |f_model - f_transistor| / f_transistor in percent,
with the parameters and the frequency pairs. Nothing that the model takes comes from the
transistor frequencies.

The model row's figures come from `signoff sim signoff/sialo.toml model --corner CORNER
--at qscale=1,0.7` at commits 27fbe96 (ss_cold, ss_hot) and 5045b16 (tt, ff_hot). The
planted fault that builds bank bit 2 from three units, applied to a copy at 27fbe96 and
built with `make layout`, gives 3.50% at tt, qscale 1, at code 4.

| Corner | qscale 1 | qscale 0.7 | Worst code |
|---|---|---|---|
| tt | 0.558% | 0.625% | 0 |
| ss_cold | 0.460% | 0.348% | 4 |
| ss_hot | 0.221% | 0.499% | 0 and 7 |
| ff_hot | 0.660% | 0.655% | 0 |

The model's frequency lies above the transistors' at code 0 at every corner. Part of that
is the 10 ps step, which lowers the transistors' frequency by about 0.13% at code 0
("Time step of the model bench" in the design notes).

The corner files at qscale 1 hold these values:

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| L (nH) | 4.512 | 4.512 | 4.512 | 4.512 |
| R (ohm) | 4.305 | 4.527 | 6.284 | 4.320 |
| C0 (pF) | 2.1058 | 2.3715 | 2.3857 | 1.9464 |
| dC (pF) | 0.2186 | 0.2486 | 0.2479 | 0.1907 |
| G_neg (mS) | 9.64 | 9.46 | 8.68 | 8.31 |
| bias delay (ns) | 4.09 | 5.77 | 5.72 | 3.12 |
| kick (V) | 0.0510 | 0.0983 | 0.0087 | 0.2112 |
| held amplitude (V) | 0.933 | 0.984 | 0.977 | 1.136 |
| threshold (V) | 0.41 | 0.41 | 0.41 | 0.41 |

Each `model/corners/CORNER.svh` is a parameter-assignment list written by the model bench at
qscale 1, whose first line names the run and commit. `make model-corner RUN=DIR` copies the
file of the run folder DIR (for example `/tmp/runs/tt/spec/model/tt_qscale_1.0`) into
`model/corners`. A testbench includes a corner file inside the parameter list:

    sialo_model #(
    `include "model/corners/tt.svh"
    ) dut (...);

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
| `doc/` | design review, design notes, the layout picture, and the datasheet plots with `plots.py`, which draws them, and its data file `plots.csv` |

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
