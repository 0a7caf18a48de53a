"""Parameters of the real-number model: nominal ones from the counts table, or measured ones from block runs."""

import argparse
import math
import sys
from pathlib import Path

from . import capacitors

AGND_V = 0.45
# output voltages of the gain table, as the model holds it
GAIN_MV = tuple(range(100, 801, 50))
PHASES = (1, 2)
OTAS = (1, 2)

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
        result += [f"ota{ota}_ugf_phase{phase}_hz" for phase in PHASES]
        result += [f"ota{ota}_slew_rise_v_per_us", f"ota{ota}_slew_fall_v_per_us"]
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
    """The counts table with ideal capacitors and ideal-ish OTAs."""
    values = counts_part()
    values.update({"cp_vg1_pf": 0.0, "cp_vg2_pf": 0.0})
    for ota in OTAS:
        values.update({f"ota{ota}_gain_db_{mv}mv": NOMINAL_GAIN_DB for mv in GAIN_MV})
        values.update({f"ota{ota}_ugf_phase{phase}_hz": NOMINAL_UGF_HZ for phase in PHASES})
        values[f"ota{ota}_slew_rise_v_per_us"] = NOMINAL_SLEW_V_PER_US
        values[f"ota{ota}_slew_fall_v_per_us"] = NOMINAL_SLEW_V_PER_US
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
