#!/usr/bin/env python3
"""Leeson estimate of the phase noise at 1 MHz offset, from .noise of the tank at its running operating point.

ngspice has no periodic noise analysis and its devices are silent in transient, so the
figure is an estimate. Leeson's expression is taken in the form given by Lee and
Hajimiri, "Oscillator Phase Noise: A Tutorial", without its flicker term:

    L(df) = 10 log10( 2 F k T / Ps * (1 + (f0 / (2 Q df))^2) )

Ps is the carrier power in the tank's loss resistance R_p, Q = 2 pi f0 C R_p with C the
differential tank capacitance, and F the noise current across the tank over the thermal
noise of R_p alone.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from waveform import read_raw, read_run, tune

BOLTZMANN = 1.380649e-23
OFFSET = 1e6
DECK = "noise.sp"
LOG = "noise.log"
RAW = "noise.raw"
POLY = re.compile(r"sky130_fd_pr__res_high_po\w*$", re.I)


def leeson_dbc(offset, frequency, q, power, factor, temperature):
    """Single-sideband phase noise in dBc/Hz."""
    for name, value in (("offset", offset), ("frequency", frequency), ("Q", q), ("carrier power", power),
                        ("noise factor", factor), ("temperature", temperature)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} of {value} is not a positive number")
    kelvin = temperature + 273.15
    return 10 * np.log10(2 * factor * BOLTZMANN * kelvin / power * (1 + (frequency / (2 * q * offset)) ** 2))


def tank(frequency, admittance_on, admittance_off):
    """Zero-susceptance frequency, differential capacitance and loss resistance of the tank.

    admittance_on is the differential admittance with the core running, admittance_off
    with its tail off. The capacitance is half the susceptance slope of the running tank
    at the zero, and the loss is the conductance of the idle tank there.
    """
    frequency = np.asarray(frequency, dtype=float)
    susceptance = np.imag(admittance_on)
    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if len(rising) == 0:
        raise ValueError("the tank's susceptance never crosses zero in the ac sweep")
    index = rising[0]
    share = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    zero = frequency[index] + share * (frequency[index + 1] - frequency[index])
    slope = (susceptance[index + 1] - susceptance[index]) / (2 * np.pi * (frequency[index + 1] - frequency[index]))
    conductance = float(np.interp(zero, frequency, np.real(admittance_off)))
    if slope <= 0 or conductance <= 0:
        raise ValueError(f"capacitance slope {slope:.4g} F or idle conductance {conductance:.4g} S is not positive")
    return zero, slope / 2, 1 / conductance


def noise_current(vectors, frequency, offset):
    """Equivalent differential noise current density across the tank, A^2/Hz, and the carrier frequency.

    The noise run has three points, the carrier and a sideband either side of it, and the
    density is the mean of the two sidebands.
    """
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise ValueError(f"the noise result has no {name}")
    points = vectors["frequency"]
    if len(points) != 3:
        raise ValueError(f"the noise result has {len(points)} points, not 3")
    centre = float(points[1])
    # ngspice rounds the swept frequencies to six digits
    if abs(centre - frequency) > 1e-5 * frequency or abs((points[2] - points[0]) / 2 - offset) > 0.01 * offset:
        raise ValueError(f"the noise points {points} are not {offset:g} Hz either side of {frequency:.7g} Hz")
    current = float(np.mean(vectors["inoise_spectrum"][[0, 2]] ** 2))
    if current <= 0:
        raise ValueError("the noise current across the tank is not positive")
    return current, centre


def poly_instances(netlist, deck_text):
    """Poly resistors that the deck's instances reach through the netlist's subcircuits, once for each path."""
    cells, inside = {None: []}, None
    for line in Path(netlist).read_text(errors="replace").splitlines() + deck_text.splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1].lower()
            cells[inside] = []
        elif first == ".ends":
            inside = None
        elif first.startswith("x"):
            cells[inside].append([word for word in words[1:] if "=" not in word][-1].lower())
    count, todo = 0, list(cells[None])
    while todo:
        cell = todo.pop()
        if POLY.match(cell):
            count += 1
        else:
            todo += cells.get(cell, [])
    return count


def poly_noise(vectors, expected):
    """Output noise of the poly resistor bodies, V^2/Hz at each point, and the count that make any.

    The kit's res_high_po is a subcircuit whose body is rbody, so each instance shows up
    as one onoise vector ending in rbody. Fewer such vectors than expected, or any
    silent one, means that the resistors' noise is lost.
    """
    bodies = {name: values for name, values in vectors.items()
              if name.startswith("onoise_") and name.endswith(".rbody")}
    if len(bodies) < expected:
        raise ValueError(f"only {len(bodies)} poly resistor bodies in the noise result, {expected} in the netlist")
    silent = sorted(name for name, values in bodies.items() if not np.all(values > 0))
    if silent:
        raise ValueError(f"poly resistors make no noise: {', '.join(silent[:4])}")
    return sum(values ** 2 for values in bodies.values()), len(bodies)


def deck(header, netlist, root, stop_ns):
    return f"""* sialo tank noise at the running operating point
* defaults, which the header's parameters override
.param code=0 qscale=1
.include "{header}"
.include "{netlist}"
.include "{root}/spiral/sialo_spiral.spice"
* KLU gives no .noise result
.option sparse

* supplies
Vdd vdd 0 {{vdd}}

* enable, run and reference rise together in the transient, and their dc values hold the running state
Ven en_src 0 dc {{vdd}} pwl(0 0 1n 0 1.1n {{vdd}})
Ren en_src en 50
Vrun run_src 0 dc {{vdd}} pwl(0 0 1n 0 1.1n {{vdd}})
Rrun run_src run 50
Iref 0 iref dc 100u pwl(0 0 1n 0 1.1n 100u)
Riref iref 0 1meg
Vclk clk_div 0 0

* code pins
Vcode0 code0 0 {{vdd*(code-2*floor(code/2))}}
Vcode1 code1 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
Vcode2 code2 0 {{vdd*floor(code/4)}}

* tank and its loads
XCORE outp outn iref trim run code0 code1 code2 0 vdd 0 sialo_core
XSPIRAL outp outn 0 sialo_spiral
XKICK outp outn en run kicked run_late vdd 0 sialo_kick
XBUFFER outp outn iref run clk vdd 0 sialo_buffer
XDETECTOR outp outn iref en run kicked clk_div trim_loop ready code0 code1 code2 0 vdd 0 sialo_detector
XSTAGE clk stage_out stage_q run vdd 0 sialo_divider_stage

* wires of the top level, and the second divider stage's clock
CWTAPP outp 0 15f
CWTAPN outn 0 15f
CWIREF iref 0 20f
CWRUN run 0 20f
CWCLK clk 0 10f
CWKICKED kicked 0 5f
CWTRIM trim 0 10f
CWRUNLATE run_late 0 20f
CSTAGEQ stage_q 0 10f

* trim is sensed in the transient and held at its settled value for the small-signal runs,
* and Rtail grounds it to turn the tail off for the idle tank
Vtrim trim_loop trim 0
Itrim trim 0 dc 0
Rtail trim 0 1e12

* differential test current
Itest outn outp dc 0 ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10p {stop_ns}n 0 10p
meas tran trim_mean avg i(Vtrim) from={stop_ns - 10}n to={stop_ns}n
wrdata tank.txt v(outp) v(outn)
let trim_sink = -trim_mean
alter itrim dc = $&trim_sink

op
let trim_v = v(trim)
let common_v = (v(outp)+v(outn))/2
let idd_ma = -i(Vdd)*1e3
print trim_v common_v idd_ma

ac lin 401 1.2g 3.2g
let admittance = 1/(v(outp)-v(outn))
let y_re = real(admittance)
let y_im = imag(admittance)
wrdata ac_running.txt y_re y_im
meas ac tank_hz when y_im=0 rise=1
let low_hz = tank_hz - {OFFSET:g}
let high_hz = tank_hz + {OFFSET:g}
noise v(outp,outn) itest lin 3 $&low_hz $&high_hz 1
setplot noise1
write {RAW}

alter rtail = 1
op
ac lin 401 1.2g 3.2g
let admittance = 1/(v(outp)-v(outn))
let y_re = real(admittance)
let y_im = imag(admittance)
wrdata ac_idle.txt y_re y_im
.endc
.end
"""


ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"singular matrix|using klu|undefined parameter|unable to open", re.I)


def simulate(folder, text):
    (folder / DECK).write_text(text)
    with open(folder / LOG, "w") as log:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / LOG).read_text(errors="replace")
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise ValueError(f"ngspice failed (exit {done.returncode}): {'; '.join(errors[:3]) or 'see ' + LOG}")
    if "Using SPARSE" not in output:
        raise ValueError(f"{LOG} does not show the Sparse solver, and KLU gives no .noise result")
    return output


def read_table(path, names, scale):
    """The named vectors of a wrdata file, whose scale must rise strictly."""
    vectors = read_run(path, scale=scale, least_points=10)
    missing = [name for name in names if name not in vectors]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    if np.any(np.diff(vectors[scale]) <= 0):
        raise ValueError(f"{path}: the scale does not rise")
    return {name: vectors[name] for name in names}


def admittance(path):
    vectors = read_table(path, ["frequency", "y_re", "y_im"], "frequency")
    return vectors["frequency"], vectors["y_re"] + 1j * vectors["y_im"]


def estimate(folder, netlist, temperature, offset):
    """The figures of a finished run in folder, whose deck is read back for its poly resistors."""
    vectors = read_table(folder / "tank.txt", ["time", "outp", "outn"], "time")
    carrier_ghz, swing = tune(vectors["time"], vectors["outp"] - vectors["outn"])
    frequency, running = admittance(folder / "ac_running.txt")
    idle_frequency, idle = admittance(folder / "ac_idle.txt")
    if not np.array_equal(frequency, idle_frequency):
        raise ValueError("the running and idle ac sweeps differ")
    zero, capacitance, resistance = tank(frequency, running, idle)
    noise = read_raw(folder / RAW, scale="frequency", least_points=3)
    current, carrier = noise_current(noise, zero, offset)
    poly, bodies = poly_noise(noise, poly_instances(netlist, (folder / DECK).read_text()))
    output = noise["onoise_spectrum"] ** 2
    kelvin = temperature + 273.15
    q = 2 * np.pi * zero * capacitance * resistance
    power = swing ** 2 / (2 * resistance)
    factor = current * resistance / (4 * BOLTZMANN * kelvin)
    return {
        "pn_1mhz_dbc": leeson_dbc(offset, carrier, q, power, factor, temperature),
        "tank_ghz": zero * 1e-9,
        "carrier_ghz": carrier_ghz,
        "tank_q": q,
        "tank_rp_ohm": resistance,
        "tank_cd_pf": capacitance * 1e12,
        "swing_v": swing,
        "carrier_dbm": 10 * np.log10(power * 1e3),
        "noise_factor": factor,
        "noise_pa_rthz": np.sqrt(current) * 1e12,
        "poly_noise_pct": float(np.mean(poly / output)) * 100,
        "poly_resistors": bodies,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--stop-ns", type=float, default=70, help="length of the transient that sets the swing")
    parser.add_argument("--offset", type=float, default=OFFSET)
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        root = Path(__file__).resolve().parents[1]
        simulate(folder, deck(header, netlist, root, arguments.stop_ns))
        figures = estimate(folder, netlist, temperature, arguments.offset)
    except KeyError as error:
        print(f"noise.py: {error} is not set", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 1
    print("noise.py: pn_1mhz_dbc is a Leeson estimate from .noise at the running operating point, "
          "since ngspice has no periodic noise analysis")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
