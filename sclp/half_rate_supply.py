"""The half-rate supply bench: the macro trimmed at full rate by the trim program, then its supply current at the
trimmed code with half high and a 20 kHz clock."""

import sys

from . import macro, measure, trim, trim_bench

BUDGET_UA = 7.0


def main():
    try:
        header, netlist, folder = macro.signoff_files()
        code, _, _, currents = trim_bench.trimmed(header, netlist, folder)
        supply, diode = macro.idle_currents(header, netlist, folder / "half_rate", code, half=True)
    except (macro.SimulationError, measure.MeasurementError, trim.TrimError) as error:
        sys.exit(f"half_rate_supply: {error}")
    full_supply, reference = currents[code]
    print(f"code = {code}")
    print(f"iref_ua = {reference:.4f}")
    print(f"idd_full_ua = {full_supply:.4f}")
    print(f"idd_half_ua = {supply:.4f}")
    # xmb is two of the four diode units with half high, so it carries half of I_REF
    print(f"diode_share = {diode / reference:.4f}")
    print(f"budget_ua = {BUDGET_UA:g}")


if __name__ == "__main__":
    main()
