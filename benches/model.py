#!/usr/bin/env python3
"""Model bench: the real-number model's parameters from block simulations, and its frequency against the transistors."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from waveform import crossings, envelope, read_run

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "spiral"))

import spiral  # noqa: E402

PARAMETERS = (
    "inductance",
    "series_resistance",
    "capacitance",
    "unit_capacitance",
    "negative_conductance",
    "bias_delay",
    "kick_amplitude",
    "held_amplitude",
    "threshold",
)
CODES = (0, 4, 7)
PERIODS = 20
STEP = "10p"
TANK_END = "90n"
EN_TIME = 1e-9

# the detector's designed threshold, which sets only the model's ready time
THRESHOLD = 0.41

# drive of the tank nodes with the spiral's series branch removed
# the frequency is fixed because the tank capacitance moves by about 0.1% over 400 MHz
DRIVE_FREQUENCY = 2.2e9
DRIVE_START = 3e-9
DRIVE_END = 32e-9
DRIVE_PERIODS = 8

MODEL_TESTBENCH = ROOT / "benches" / "model_tb.sv"
COMMITTED = ROOT / "model" / "corners"

# head of the control block of the tank and drive runs, whose wrdata files read_run reads
TRANSIENT_CONTROL = [".option klu", ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]


def spiral_branch(sheet, temperature, qscale, pdk_root=None):
    """Inductance and series resistance of the tank spiral at the corner's met5, temperature and qscale."""
    if not sheet > 0 or not qscale > 0:
        raise ValueError(f"met5_rs {sheet} and qscale {qscale} must be above zero")
    tank = spiral.Spiral(spiral.TURNS, spiral.WIDTH_UM, spiral.SPACING_UM, spiral.INNER_UM)
    tc1, tc2, tnom = spiral.met5_temperature(pdk_root or os.environ.get("PDK_ROOT"))
    rise = temperature - tnom
    return tank.inductance, tank.resistance(sheet) * (1 + tc1 * rise + tc2 * rise**2) / qscale


def top_level(text):
    """The macro's top level without its includes, which the sign-off netlist replaces."""
    if not re.search(r"^\.subckt sialo\s", text, re.M):
        raise ValueError("no .subckt sialo in the top level")
    return "".join(line for line in text.splitlines(True) if not line.lower().startswith(".include"))


def without_series_branch(text):
    """The spiral subcircuit with its L-R branch removed and its oxide capacitance kept."""
    kept, removed = [], []
    for line in text.splitlines(True):
        (removed if re.match(r"(lseries|rseries)\s", line, re.I) else kept).append(line)
    if sorted(line.split()[0].lower() for line in removed) != ["lseries", "rseries"]:
        raise ValueError("the spiral has no single lseries and rseries to remove")
    if not any(re.match(r"cox[ab]\s", line, re.I) for line in kept):
        raise ValueError("the spiral has no oxide capacitance")
    return "".join(kept)


def forced_top(text):
    """The top level with its tail mirror gate (trim) brought out, so that a bench can hold its bias."""
    header = re.search(r"^\.subckt sialo (.*)$", text, re.M)
    if header is None or not re.search(r"^X\S*CORE .*\btrim\b", text, re.M):
        raise ValueError("the top level has no sialo subcircuit with a trim net on its core")
    text = text.replace(header[0], f".subckt sialo_held {header[1]} trim_held\nVHOLD trim trim_held 0", 1)
    return re.sub(r"^\.ends sialo\s*$", ".ends sialo_held", text, count=1, flags=re.M)


def code_levels(code, vdd):
    return [vdd * ((code >> bit) & 1) for bit in range(3)]


def tank_deck(vdd, codes=CODES):
    lines = [
        "* sialo tank at codes 0, 4 and 7 for the model bench",
        ".include tank_cells.spice",
        "",
        "* supplies",
        "Vdd vdd 0 {vdd}",
        "Vload vload 0 {vdd}",
        "",
        "* enable and reference rise together",
        f"Ven en_src 0 pwl(0 0 {EN_TIME:g} 0 {EN_TIME + 100e-12:g} {{vdd}})",
        "Ren en_src en 50",
        f"Iref 0 iref pwl(0 0 {EN_TIME:g} 0 {EN_TIME + 100e-12:g} 100u)",
        "Riref iref 0 1meg",
        "",
        "* code pins",
    ]
    lines += [f"Vcode{bit} code{bit}_src 0 0" for bit in range(3)]
    lines += [f"Rcode{bit} code{bit}_src code{bit} 50" for bit in range(3)]
    lines += [
        "",
        "XDUT vdd 0 iref en code0 code1 code2 0 outp outn clk_div ready sialo",
        "",
        "* output loads",
        "XLOADCLK clk_div 0 0 vload vload clk_div_b sky130_fd_sc_hd__inv_1",
        "XLOADREADY ready 0 0 vload vload ready_b sky130_fd_sc_hd__inv_1",
        "",
        ".save v(outp) v(outn) v(xdut.trim) v(xdut.kicked)",
        "",
        *TRANSIENT_CONTROL,
    ]
    for code in codes:
        lines += [f"alter vcode{bit} dc={level:g}" for bit, level in enumerate(code_levels(code, vdd))]
        lines += [f"tran {STEP} {TANK_END} 0 {STEP}",
                  f"wrdata tank_code{code}.txt v(outp) v(outn) v(xdut.trim) v(xdut.kicked)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def drive_deck(vdd, amplitude, trim):
    """Codes 0 and 1 side by side, each with its tank nodes driven across and its tail held at trim."""
    lines = [
        "* sialo tank driven across its nodes, spiral series branch removed",
        ".include drive_cells.spice",
        f".param fd={DRIVE_FREQUENCY:g} start={DRIVE_START:g} swing={amplitude:.6g}",
        "",
        "* supplies",
        "Vdd vdd 0 {vdd}",
        "Vload vload 0 {vdd}",
        f"Ven en_src 0 pwl(0 0 {EN_TIME:g} 0 {EN_TIME + 100e-12:g} {{vdd}})",
        "Ren en_src en 50",
    ]
    for code in (0, 1):
        levels = code_levels(code, vdd)
        lines += [
            "",
            f"* code {code}",
            f"Iref{code} 0 iref{code} pwl(0 0 {EN_TIME:g} 0 {EN_TIME + 100e-12:g} 100u)",
            f"Riref{code} iref{code} 0 1meg",
        ]
        lines += [f"Vcode{bit}_{code} code{bit}_{code} 0 {level:g}" for bit, level in enumerate(levels)]
        lines += [
            f"XDUT{code} vdd 0 iref{code} en code0_{code} code1_{code} code2_{code} 0 outp{code} outn{code}"
            f" clk_div{code} ready{code} trim{code} sialo_held",
            f"Vtrim{code} trim{code} 0 {trim:.6g}",
            f"XLOADCLK{code} clk_div{code} 0 0 vload vload clk_div_b{code} sky130_fd_sc_hd__inv_1",
            f"XLOADREADY{code} ready{code} 0 0 vload vload ready_b{code} sky130_fd_sc_hd__inv_1",
            f"Vdrive{code} outp{code} mid{code} sin(0 {{swing}} {{fd}} {{start}})",
            f"Vsense{code} mid{code} outn{code} 0",
        ]
    vectors = " ".join(f"v(outp{code}) v(outn{code}) i(vsense{code})" for code in (0, 1))
    lines += [
        "",
        f".save {vectors}",
        "",
        *TRANSIENT_CONTROL,
        f"tran {STEP} {DRIVE_END:g} 0 {STEP}",
        f"wrdata drive.txt {vectors}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def operating_deck(vdd):
    """Small-signal differential admittance of the tank at code 0 with en high and the tail at its full start-up current."""
    lines = [
        "* sialo tank admittance at the start-up bias, spiral series branch removed",
        ".include operating_cells.spice",
        "",
        "Vdd vdd 0 {vdd}",
        "Vload vload 0 {vdd}",
        "Ven en 0 {vdd}",
        "Iref 0 iref 100u",
        "Riref iref 0 1meg",
        "Vcode code 0 0",
        "XDUT vdd 0 iref en code code code 0 outp outn clk_div ready sialo",
        "XLOADCLK clk_div 0 0 vload vload clk_div_b sky130_fd_sc_hd__inv_1",
        "XLOADREADY ready 0 0 vload vload ready_b sky130_fd_sc_hd__inv_1",
        "",
        "* one ampere in at outp and out at outn",
        "Iacp 0 outp dc 0 ac 1",
        "Iacn outn 0 dc 0 ac 1",
        "",
        "* the code latches hold while run is high, so the operating point is steered to code 0",
        ".nodeset " + " ".join(f"v(xdut.xdivider.xl{bit}.s)=0" for bit in range(3)),
        "* the pair latched to one side is a solution too, with no negative conductance, so the",
        "* tank is steered to its balanced point",
        f".nodeset v(outp)={vdd / 2:g} v(outn)={vdd / 2:g}",
        "",
        ".option klu",
        ".control",
        "set num_threads=1",
        "op",
        "let latched = v(xdut.code0_l) + v(xdut.code1_l) + v(xdut.code2_l)",
        'echo "latched = $&latched"',
        f"ac lin 1 {DRIVE_FREQUENCY:g} {DRIVE_FREQUENCY:g}",
        "let y = 1 / (v(outp) - v(outn))",
        "let conductance = real(y)",
        "let susceptance = imag(y)",
        'echo "conductance = $&conductance"',
        'echo "susceptance = $&susceptance"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def operating_figures(log, vdd):
    """Differential conductance of the operating point run, refused unless the bank sat at code 0."""
    values = {}
    for name in ("latched", "conductance", "susceptance"):
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.M)
        if len(found) != 1:
            raise ValueError(f"the operating point run printed {len(found)} values of {name}")
        values[name] = float(found[0])
    if values["latched"] > 0.1 * vdd:
        raise ValueError(f"the bank's code latches sum to {values['latched']:.3f} V at the operating point, not code 0")
    if values["susceptance"] <= 0:
        raise ValueError(f"the tank susceptance {values['susceptance']:g} S at the operating point is not capacitive")
    return values["conductance"]


def tank_figures(vectors, vdd, periods=PERIODS):
    """Frequency, mean differential peak and mean trim over the last periods, the kick time and the peak after it."""
    for name in ("outp", "outn", "xdut.trim", "xdut.kicked"):
        if name not in vectors:
            raise ValueError(f"vector {name} missing")
    time = vectors["time"]
    differential = vectors["outp"] - vectors["outn"]
    tank = crossings(time, differential, 0.0)
    if len(tank) < periods + 1:
        raise ValueError(f"only {len(tank)} tank periods, fewer than {periods + 1}")
    last = tank[-periods - 1:]
    frequency = periods / (last[-1] - last[0])
    ends, peaks = envelope(time, differential)
    held = float(np.mean(peaks[ends > last[0]]))
    window = (time >= last[0]) & (time <= last[-1])
    trim = float(np.mean(vectors["xdut.trim"][window]))
    kicks = crossings(time, vectors["xdut.kicked"], vdd / 2)
    if len(kicks) == 0:
        raise ValueError("the kick never fires")
    # the first whole period after the kick
    after = np.flatnonzero(ends[:-1] >= kicks[0])
    if len(after) == 0:
        raise ValueError("no tank period after the kick")
    return {"frequency": frequency, "held": held, "trim": trim,
            "kick_time": float(kicks[0]), "kick": float(peaks[after[0] + 1])}


def admittance(time, voltage, current, frequency, start, stop):
    """Fundamental current over voltage across whole periods from start, by a Fourier integral of both."""
    periods = int(np.floor((stop - start) * frequency + 1e-6))
    if periods < 1:
        raise ValueError(f"no whole period at {frequency:g} Hz between {start:g} and {stop:g} s")
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"the run from {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    # the ends are interpolated so that the window is exact
    points = np.concatenate(([start], time[inside], [stop]))
    phasor = np.exp(-2j * np.pi * frequency * points)
    values = [np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
              for signal in (voltage, current)]
    first = [np.trapezoid(signal * phasor, points) for signal in values]
    if abs(first[0]) == 0:
        raise ValueError("no fundamental in the drive voltage")
    return first[1] / first[0]


def drive_figures(vectors):
    """Node capacitance at codes 0 and 1 over the last whole periods of the drive."""
    time = vectors["time"]
    figures = {}
    for code in (0, 1):
        for name in (f"outp{code}", f"outn{code}", f"i(vsense{code})"):
            if name not in vectors:
                raise ValueError(f"vector {name} missing")
        voltage = vectors[f"outp{code}"] - vectors[f"outn{code}"]
        # the sense source carries the current from the outp side of the tank to the outn side
        current = -vectors[f"i(vsense{code})"]
        end = DRIVE_START + int((time[-1] - DRIVE_START) * DRIVE_FREQUENCY + 1e-6) / DRIVE_FREQUENCY
        start = end - DRIVE_PERIODS / DRIVE_FREQUENCY
        if start < DRIVE_START:
            raise ValueError("the drive is shorter than its measuring window")
        value = admittance(time, voltage, current, DRIVE_FREQUENCY, start, end)
        # the differential capacitance is half of each node's
        figures[f"capacitance{code}"] = 2 * value.imag / (2 * np.pi * DRIVE_FREQUENCY)
    if figures["capacitance0"] <= 0:
        raise ValueError(f"tank capacitance {figures['capacitance0']:g} F at code 0 is not positive")
    return figures


def corner_text(parameters, source):
    """A named parameter-assignment list for sialo_model, headed by a line that names its source."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    lines = [f"// generated by benches/model.py from {source}"]
    for index, name in enumerate(PARAMETERS):
        comma = "," if index < len(PARAMETERS) - 1 else ""
        lines.append(f".{name}({parameters[name]:.6g}){comma}")
    return "\n".join(lines) + "\n"


def model_frequencies(corner_file, directory, codes=CODES):
    """Tank frequency of the model at each code, from its divided clock in Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ValueError(f"{tool} is not installed")
    binary = Path(directory) / "model_tb"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), f"-I{Path(corner_file).parent}",
                            f"-DCORNER_FILE=\"{Path(corner_file).name}\"",
                            str(ROOT / "model" / "sialo_model.sv"), str(MODEL_TESTBENCH)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise ValueError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (Path(directory) / "model_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ValueError(f"the model run failed: {(run.stdout + run.stderr).strip()[-400:]}")
    found = {int(code): float(value) for code, value in
             re.findall(r"^model code (\d+) frequency ([-+0-9.eE]+)$", run.stdout, re.M)}
    if sorted(found) != sorted(codes):
        raise ValueError(f"the model run gave codes {sorted(found)}, not {list(codes)}")
    return found


def worst_error(model, transistor):
    """Worst |model - transistor| / transistor in percent over the codes, and its code."""
    if sorted(model) != sorted(transistor):
        raise ValueError(f"codes {sorted(model)} of the model and {sorted(transistor)} of the transistors differ")
    errors = {code: abs(model[code] - transistor[code]) / transistor[code] * 100 for code in transistor}
    code = max(errors, key=errors.get)
    return errors[code], code


def simulate(deck, directory, name):
    (directory / f"{name}.sp").write_text(deck)
    with open(directory / f"{name}.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    text = (directory / f"{name}.log").read_text(errors="replace")
    if run.returncode != 0 or re.search(r"^\s*error", text, re.M | re.I):
        raise ValueError(f"ngspice failed on {name}.sp, see {directory / (name + '.log')}")


def revision():
    run = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return run.stdout.strip() if run.returncode == 0 else "an unknown commit"


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "":
        raise ValueError(f"SIGNOFF_{name} is not set")
    return value


def main():
    commit = revision()
    try:
        directory = Path(setting("DIR"))
        corner = setting("CORNER")
        vdd = float(setting("VDD"))
        temperature = float(setting("TEMP"))
        qscale = float(setting("QSCALE"))
        inductance, resistance = spiral_branch(float(setting("MET5_RS")), temperature, qscale)

        top = top_level((ROOT / "cells" / "sialo.spice").read_text())
        spiral_text = (ROOT / "spiral" / "sialo_spiral.spice").read_text()
        includes = f".include {setting('HEADER')}\n.include {setting('NETLIST')}\n"
        (directory / "tank_cells.spice").write_text(includes + spiral_text + top)
        oxide = without_series_branch(spiral_text)
        (directory / "drive_cells.spice").write_text(includes + oxide + forced_top(top))
        (directory / "operating_cells.spice").write_text(includes + oxide + top)

        # core at its start-up operating point
        simulate(operating_deck(vdd), directory, "operating")
        conductance = operating_figures((directory / "operating.log").read_text(errors="replace"), vdd)

        # transistor tank
        simulate(tank_deck(vdd), directory, "tank")
        tank = {code: tank_figures(read_run(directory / f"tank_code{code}.txt"), vdd) for code in CODES}

        # capacitance at the corner's running bias and swing, the means over the three codes,
        # since the amplitude loop sets the tail a little higher at each higher code
        held = float(np.mean([tank[code]["held"] for code in CODES]))
        trim = float(np.mean([tank[code]["trim"] for code in CODES]))
        simulate(drive_deck(vdd, held, trim), directory, "drive")
        drive = drive_figures(read_run(directory / "drive.txt"))

        parameters = {
            "inductance": inductance,
            "series_resistance": resistance,
            "capacitance": drive["capacitance0"],
            "unit_capacitance": drive["capacitance1"] - drive["capacitance0"],
            "negative_conductance": -conductance,
            "bias_delay": (tank[0]["kick_time"] - EN_TIME) * 1e9,
            "kick_amplitude": tank[0]["kick"],
            "held_amplitude": held,
            "threshold": THRESHOLD,
        }
        source = (f"signoff sim signoff/sialo.toml model --corner {corner} at qscale {qscale:g}, "
                  f"commit {commit}, run {directory}")
        corner_file = directory / f"{corner}.svh"
        corner_file.write_text(corner_text(parameters, source))
        model = model_frequencies(corner_file, directory)
        transistor = {code: tank[code]["frequency"] for code in CODES}
        error, worst = worst_error(model, transistor)

        # the corner file that a chip team includes, where one is committed for this corner
        committed = COMMITTED / f"{corner}.svh"
        if committed.is_file():
            (directory / "committed").mkdir(exist_ok=True)
            shipped = model_frequencies(committed, directory / "committed")
            committed_error, committed_worst = worst_error(shipped, transistor)
    except (OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    print(f"error_pct = {error:.4f}")
    print(f"error_code = {worst}")
    print(f"inductance_nh = {inductance * 1e9:.4f}")
    print(f"resistance_ohm = {resistance:.4f}")
    print(f"capacitance_pf = {parameters['capacitance'] * 1e12:.5f}")
    print(f"unit_capacitance_pf = {parameters['unit_capacitance'] * 1e12:.5f}")
    print(f"negative_conductance_ms = {parameters['negative_conductance'] * 1e3:.4f}")
    print(f"held_trim_v = {trim:.4f}")
    print(f"bias_delay_ns = {parameters['bias_delay']:.3f}")
    print(f"kick_amplitude_v = {parameters['kick_amplitude']:.4f}")
    print(f"held_amplitude_v = {parameters['held_amplitude']:.4f}")
    for code in CODES:
        print(f"model_code{code}_ghz = {model[code] * 1e-9:.5f}")
        print(f"transistor_code{code}_ghz = {transistor[code] * 1e-9:.5f}")
    if committed.is_file():
        print(f"committed_error_pct = {committed_error:.4f}")
        print(f"committed_error_code = {committed_worst}")
        for code in CODES:
            print(f"committed_code{code}_ghz = {shipped[code] * 1e-9:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
