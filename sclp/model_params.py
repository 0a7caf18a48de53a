"""Parameters of the real-number model: nominal ones from the counts table, or measured ones from block runs."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import capacitors, charge, core_charge, macro, measure, noise

AGND_V = 0.45
# output voltages of the gain table, as the model holds it
GAIN_MV = tuple(range(100, 801, 50))
# swept from the highest output down, so the sweep's offset rises
GAIN_SWEEP_MV = tuple(range(850, 49, -50))
PHASES = (1, 2)
OTAS = (1, 2)
# name part of each rate's OTA figures: full rate with half low, half rate with half high
RATES = {0: "", 1: "half_"}

HELD_TOP = macro.ROOT / "bench/held_top.spice"
HELD_FILTER = macro.ROOT / "bench/held_filter.spice"
# each OTA's gain at 0.01 Hz, below its open-loop pole at every corner
GAIN_HZ = 0.01
# slew steps: from the low output to the high one and back, in the phase where the OTA integrates
SLEW_LOW_V = 0.25
SLEW_HIGH_V = 0.65
SLEW_PHASE = {1: 2, 2: 1}
SLEW_START_S = 2e-6
SLEW_BACK_S = 22e-6
SLEW_STOP_S = 42e-6
# Newton does not converge on the held filter from a cold start, and gmin and source stepping fail at some
# corners because top7 floats in phase 2 and other nets sit on femtoamperes. A shunt of 1 pA/V on every node
# lets source stepping finish; it moves the crossovers by less than 0.01 %.
SHUNT = ".option rshunt=1e12"

NOMINAL_GAIN_DB = 100.0
NOMINAL_UGF_HZ = 0.5e6
NOMINAL_SLEW_V_PER_US = 1.0


class ParameterError(Exception):
    pass


def names():
    """Every name of a parameter file, in the order that files are written."""
    result = ["agnd_v", "unit_pf"]
    result += [f"c{index}_units" for index in range(1, 8)]
    result += [f"c{index}_error" for index in range(1, 8)]
    result += ["cp_vg1_pf", "cp_vg2_pf"]
    for ota in OTAS:
        result += [f"ota{ota}_gain_db_{mv}mv" for mv in GAIN_MV]
        result += [f"ota{ota}_ugf_{rate}phase{phase}_hz" for rate in RATES.values() for phase in PHASES]
        result += [f"ota{ota}_slew_{rate}{edge}_v_per_us" for rate in RATES.values() for edge in ("rise", "fall")]
    return result


def counts_part(unit_pf=capacitors.UNIT_PF, errors=None):
    errors = errors or {}
    values = {"agnd_v": AGND_V, "unit_pf": unit_pf}
    for name, count in capacitors.COUNTS.items():
        index = name[1:]
        values[f"c{index}_units"] = count
        values[f"c{index}_error"] = errors.get(name, 0.0)
    return values


def nominal():
    """The counts table with ideal capacitors and ideal-ish OTAs, at the half rate with half their current."""
    values = counts_part()
    values.update({"cp_vg1_pf": 0.0, "cp_vg2_pf": 0.0})
    for ota in OTAS:
        values.update({f"ota{ota}_gain_db_{mv}mv": NOMINAL_GAIN_DB for mv in GAIN_MV})
        for half, rate in RATES.items():
            values.update({f"ota{ota}_ugf_{rate}phase{phase}_hz": NOMINAL_UGF_HZ / (1 + half) for phase in PHASES})
            for edge in ("rise", "fall"):
                values[f"ota{ota}_slew_{rate}{edge}_v_per_us"] = NOMINAL_SLEW_V_PER_US / (1 + half)
    return values


def write(path, values, origin):
    missing = [name for name in names() if name not in values]
    unknown = [name for name in values if name not in names()]
    if missing or unknown:
        raise ParameterError(f"parameters missing {missing}, unknown {unknown}")
    bad = [name for name, value in values.items() if not math.isfinite(float(value))]
    if bad:
        raise ParameterError(f"parameters not finite: {', '.join(bad)}")
    lines = [f"# sc_lowpass_model parameters, {origin}"]
    lines += [f"{name} = {float(values[name]):.9g}" for name in names()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """A parameter file as the model reads it, for the benches' own use."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        if not equals or len(name.split()) != 1:
            raise ParameterError(f"{path} line {number} is not 'name = value'")
        try:
            number_value = float(value)
        except ValueError as error:
            raise ParameterError(f"{path} line {number}: {error}") from error
        if not math.isfinite(number_value):
            raise ParameterError(f"{path} line {number}: {name.strip()} is not finite")
        values[name.strip()] = number_value
    return values

def held_filter(half=0):
    """The held filter's pins, with half low as the file has it or high for the half rate."""
    text = HELD_FILTER.read_text()
    if text.count(".param half=0\n") != 1:
        raise measure.MeasurementError(f"{HELD_FILTER} needs exactly one line '.param half=0'")
    return text.replace(".param half=0\n", f".param half={half}\n")


def held_deck(title, header, netlist, phase, breaks=None, control=(), half=0):
    """The filter held in one phase with its loop breaks (bench/held_top.spice), each break source replaceable."""
    top = HELD_TOP.read_text()
    for ota, line in (breaks or {}).items():
        old = f"vbreak{ota} gate{ota} vg{ota} dc 0 ac 0\n"
        if top.count(old) != 1:
            raise measure.MeasurementError(f"{HELD_TOP} needs exactly one line {old.strip()!r}")
        top = top.replace(old, line + "\n")
    return "\n".join([title, SHUNT, f".include {header}", f".include {netlist}", f".param phase={phase}", top,
                      held_filter(half), ".control", *control, ".endc", ".end"]) + "\n"


def gain_breaks():
    """Both breaks carry one source, so one sweep moves u1 and u2 together and one AC run probes both OTAs."""
    return {1: "vbreak1 gate1 vg1 dc 0 ac 1", 2: "ebreak2 gate2 vg2 gate1 vg1 1"}


def gain_control(vagnd):
    """A DC sweep of the break's offset, which the bench's DC paths turn into the output voltages of both OTAs,
    then each OTA's gain from an AC run at each offset."""
    offsets = [vagnd - mv / 1e3 for mv in GAIN_SWEEP_MV]
    step = offsets[1] - offsets[0]
    lines = [f"dc vbreak1 {offsets[0]:.6f} {offsets[-1]:.6f} {step:.6f}", "wrdata gain_sweep.dat v(u1) v(vout)"]
    for index, offset in enumerate(offsets):
        lines += [f"alter @vbreak1[dc] = {offset:.6f}", f"ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}",
                  "let gain1 = db(-v(u1) / (v(gate1) - v(agnd)))",
                  "let gain2 = db(-v(vout) / (v(gate2) - v(agnd)))",
                  f'echo "gain1_{index} = $&gain1"', f'echo "gain2_{index} = $&gain2"', "destroy all"]
    return lines


def gain_table(log, sweep_path):
    """Each OTA's gain in dB at the table's output voltages, interpolated between the voltages that the sweep
    reached. Offsets and leakage through the bench's DC paths move each output a few mV off its aim."""
    offsets, waves = measure.read_columns(sweep_path, ["u1", "u2"])
    if len(offsets) != len(GAIN_SWEEP_MV):
        raise measure.MeasurementError(f"{sweep_path} has {len(offsets)} points, not {len(GAIN_SWEEP_MV)}")
    values = {}
    for ota in OTAS:
        reached = waves[f"u{ota}"][::-1]
        gains = np.array([logged(log, f"gain{ota}_{index}") for index in range(len(GAIN_SWEEP_MV))])[::-1]
        if np.any(np.diff(reached) <= 0):
            raise measure.MeasurementError(f"u{ota} does not rise with the sweep")
        if reached[0] > GAIN_MV[0] / 1e3 or reached[-1] < GAIN_MV[-1] / 1e3:
            raise measure.MeasurementError(f"u{ota} spans {reached[0]:.3f} to {reached[-1]:.3f} V, short of the "
                                           f"table's {GAIN_MV[0] / 1e3:.2f} to {GAIN_MV[-1] / 1e3:.2f} V")
        for mv in GAIN_MV:
            values[f"ota{ota}_gain_db_{mv}mv"] = float(np.interp(mv / 1e3, reached, gains))
    return values


def logged(log, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise measure.MeasurementError(f"{name} missing from the log")
    try:
        value = float(found[-1])
    except ValueError as error:
        raise measure.MeasurementError(f"{name} is not a number: {found[-1]}") from error
    if not math.isfinite(value):
        raise measure.MeasurementError(f"{name} is not finite")
    return value


def slew_breaks(ota, feedback, vagnd):
    """A break source that steps the OTA's output from the low voltage to the high one and back. Its DC offset
    sets the start through the bench's DC path, and the step moves the virtual ground by the feedback factor
    times the swing."""
    low = vagnd - SLEW_LOW_V
    high = low - feedback * (SLEW_HIGH_V - SLEW_LOW_V)
    corners = [(0, low), (SLEW_START_S, low), (SLEW_START_S + 5e-9, high), (SLEW_BACK_S, high),
               (SLEW_BACK_S + 5e-9, low)]
    points = " ".join(f"{time:.9g} {value:.6f}" for time, value in corners)
    return f"vbreak{ota} gate{ota} vg{ota} pwl({points})"


def slew_rates(time, output, start=SLEW_START_S, back=SLEW_BACK_S):
    """Rise and fall slew in V/us: the mean slope from 10 % to 50 % of each step, where a slewing OTA moves at
    its limit. Each step is measured between the values just before it and just before the next."""
    rates = {}
    for name, begin, end in (("rise", start, back), ("fall", back, time[-1])):
        before = float(np.interp(begin, time, output))
        after = float(np.interp(end, time, output))
        swing = after - before
        if (swing > 0) != (name == "rise") or abs(swing) < 0.1:
            raise measure.MeasurementError(f"the step at {begin * 1e6:g} us moved the output by {swing:+.3f} V")
        window = (time >= begin) & (time <= end)
        marks = []
        for share in (0.1, 0.5):
            found = measure.crossings(time[window], output[window], before + share * swing, rising=swing > 0)
            if len(found) == 0:
                raise measure.MeasurementError(f"the step at {begin * 1e6:g} us never crosses {share:.0%} of it")
            marks.append(found[0])
        rates[name] = 0.4 * abs(swing) / (marks[1] - marks[0]) * 1e-6
    return rates


def loop_deck(header, netlist, phase, half=0):
    """bench/ota_loop.sp with the shunt of the held decks, and the held filter written out when half is high."""
    title, body = noise.loop_deck(header, netlist, phase).split("\n", 1)
    if half:
        include = f".include {HELD_FILTER}\n"
        if body.count(include) != 1:
            raise measure.MeasurementError(f"the loop deck needs exactly one line {include.strip()!r}")
        body = body.replace(include, held_filter(half))
    return "\n".join([title, SHUNT, body])


def unity_gain(logs, feedback, half=0):
    """Each OTA's unity-gain frequency in each phase: the crossover that the loop deck of that phase prints, over
    the feedback factor that the model gives the loop, so the model settles with the measured crossover."""
    return {f"ota{ota}_ugf_{RATES[half]}phase{phase}_hz":
            noise.crossover(logs[phase], f"ugf_int{ota}_hz") / feedback[ota, phase]
            for phase in PHASES for ota in OTAS}


def capacitances(values):
    unit = values["unit_pf"] * 1e-12
    return {index: unit * values[f"c{index}_units"] * (1 + values[f"c{index}_error"]) for index in range(1, 8)}


def feedback_factors(values):
    """Each OTA's feedback factor in each phase, as the model computes it from its capacitors."""
    c = capacitances(values)
    cp1, cp2 = values["cp_vg1_pf"] * 1e-12, values["cp_vg2_pf"] * 1e-12
    return {(1, 1): c[4] / (c[4] + cp1),
            (1, 2): c[4] / (c[4] + c[6] + c[3] + cp1),
            (2, 1): (c[2] + c[5]) / (c[2] + c[5] + c[1] + c[7] + cp2),
            (2, 2): c[2] / (c[2] + cp2)}


def capacitor_part(matrix1, matrix2):
    """Ratio errors of C1 to C7 against the mean unit of the array, and the load of each virtual-ground island
    on fixed nets, from the core's capacitance matrix in each phase."""
    index = charge.NETS.index
    drawn = {}
    for name, (top, bottom) in capacitors.PLATES.items():
        drawn[name] = -(matrix1[index(top), index(bottom)] + matrix2[index(top), index(bottom)]) / 2
    if min(drawn.values()) <= 0:
        raise measure.MeasurementError("a capacitor of the array is missing from the matrix")
    unit = sum(drawn.values()) / sum(capacitors.COUNTS.values())
    errors = {name: value / (capacitors.COUNTS[name] * unit) - 1 for name, value in drawn.items()}
    values = counts_part(unit * 1e12, errors)
    islands = core_charge.coupling_ff(matrix1, matrix2)
    values["cp_vg1_pf"] = islands["vg1_island_ff"] / 1e3
    values["cp_vg2_pf"] = islands["vg2_island_ff"] / 1e3
    return values


def core_matrices(header, netlist, folder):
    text, ports = core_charge.open_plates(Path(netlist).read_text())
    opened = _folder(Path(folder)) / "sc_core_open.spice"
    opened.write_text(text)
    matrices = []
    for phase in PHASES:
        run = folder / f"matrix_phase{phase}"
        run.mkdir(parents=True, exist_ok=True)
        macro.run(core_charge.deck(header, opened, ports, phase), run, f"matrix_phase{phase}")
        matrices.append(core_charge.read_matrix(run))
    return matrices


def block_runs(header, netlist, folder, vagnd):
    """Every parameter of the model from runs of the blocks at this corner."""
    folder = Path(folder)
    values = capacitor_part(*core_matrices(header, netlist, folder / "core"))
    feedback = feedback_factors(values)

    run = _folder(folder / "gain")
    log = macro.run(held_deck("model_params: DC gain of each OTA against its output voltage", header, netlist,
                              1, gain_breaks(), gain_control(vagnd)), run, "gain")
    values.update(gain_table(log, run / "gain_sweep.dat"))

    # the OTA figures at each rate, on the same netlist with half low and then high
    for half, rate in RATES.items():
        logs = {}
        for phase in PHASES:
            name = f"loop_{rate}phase{phase}"
            logs[phase] = macro.run(loop_deck(header, netlist, phase, half), _folder(folder / name), name)
        values.update(unity_gain(logs, feedback, half))

        for ota in OTAS:
            phase = SLEW_PHASE[ota]
            output = "u1" if ota == 1 else "vout"
            deck = held_deck(f"model_params: slew of OTA {ota} in phase {phase}, half {half}", header, netlist,
                             phase, {ota: slew_breaks(ota, feedback[ota, phase], vagnd)},
                             [f"save v({output})", f"tran 5n {SLEW_STOP_S:g}", f"wrdata slew.dat v({output})"], half)
            name = f"slew_{rate}ota{ota}"
            run = _folder(folder / name)
            macro.run(deck, run, name)
            time, waves = measure.read_columns(run / "slew.dat", ["out"])
            rates = slew_rates(time, waves["out"])
            values[f"ota{ota}_slew_{rate}rise_v_per_us"] = rates["rise"]
            values[f"ota{ota}_slew_{rate}fall_v_per_us"] = rates["fall"]
    return values


def _folder(path):
    path.mkdir(parents=True, exist_ok=True)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", metavar="OUT", help="write the nominal parameter file")
    args = parser.parse_args()
    if not args.nominal:
        parser.error("give --nominal OUT")
    try:
        write(args.nominal, nominal(), "nominal: counts table, ideal capacitors, ideal-ish OTAs "
                                       "(python3 -m sclp.model_params --nominal)")
    except ParameterError as error:
        sys.exit(f"model_params: {error}")


if __name__ == "__main__":
    main()
