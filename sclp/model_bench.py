"""The model's command bench: parameters from block runs at this corner, the model's 1 kHz gain in Icarus, and the
transistors' own filter_1k run at the same corner."""

import os
import sys
from pathlib import Path

from . import breakpoints, macro, measure, model, model_params, post

FILTER_DECK = macro.ROOT / "bench/filter_1k.sp"


def filter_deck(header, netlist):
    """bench/filter_1k.sp on signoff's header and netlist."""
    title, body = FILTER_DECK.read_text().replace("$ROOT", str(macro.ROOT)).split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def transistors(header, netlist, folder):
    run = Path(folder)
    run.mkdir(parents=True, exist_ok=True)
    macro.run(filter_deck(header, netlist), run, "filter_1k")
    latest_edge = breakpoints.check(run / "phases.dat")
    result = post.gain_error(run / "filter_1k.dat")
    result["phase_edge_ns"] = latest_edge * 1e9
    return result


def main():
    try:
        header, netlist, folder = macro.signoff_files()
        vagnd = os.environ.get("SIGNOFF_VAGND")
        if vagnd is None:
            raise measure.MeasurementError("SIGNOFF_VAGND is not set")
        values = model_params.block_runs(header, netlist, folder / "blocks", float(vagnd))
        params = folder / "model.params"
        model_params.write(params, values, f"block runs at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')} "
                                           "(python3 -m sclp.model_bench)")
        binary = model.compile_bench(folder / "icarus")
        modelled = model.gain_1k(binary, params, folder / "icarus")
        measured = transistors(header, netlist, folder / "filter_1k")
    except (macro.SimulationError, measure.MeasurementError, model_params.ParameterError, model.ModelError,
            breakpoints.EdgeError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")

    feedback = model_params.feedback_factors(values)
    for ota in model_params.OTAS:
        gains = [values[f"ota{ota}_gain_db_{mv}mv"] for mv in model_params.GAIN_MV if 200 <= mv <= 700]
        print(f"ota{ota}_least_gain_db = {min(gains):.2f}")
        for rate in model_params.RATES.values():
            for phase in model_params.PHASES:
                crossover = values[f"ota{ota}_ugf_{rate}phase{phase}_hz"] * feedback[ota, phase]
                print(f"crossover{ota}_{rate}phase{phase}_khz = {crossover / 1e3:.1f}")
            for edge in ("rise", "fall"):
                print(f"ota{ota}_slew_{rate}{edge}_v_per_us = {values[f'ota{ota}_slew_{rate}{edge}_v_per_us']:.4f}")
    print(f"model_gain_db = {modelled['gain_db']:.4f}")
    print(f"model_gain_err_db = {modelled['gain_err_db']:.4f}")
    print(f"model_thd_dbc = {modelled['thd_dbc']:.2f}")
    print(f"transistor_gain_db = {measured['gain_db']:.4f}")
    print(f"transistor_gain_err_db = {measured['gain_err_db']:.4f}")
    print(f"transistor_thd_dbc = {measured['thd_dbc']:.2f}")
    print(f"phase_edge_ns = {measured['phase_edge_ns']:.1f}")
    print(f"gain_diff_db = {modelled['gain_db'] - measured['gain_db']:.4f}")


if __name__ == "__main__":
    main()
