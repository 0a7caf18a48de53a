"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps."""

import argparse
from pathlib import Path

import numpy as np

from . import spice

LENGTHS_UM = [0.13, 0.25, 0.5, 1, 2, 4, 8]
WIDTH_UM = 5.0
VDS = 0.6
COLUMNS = "l_um vgs_v id_per_w_ua_um gm_id_per_v gm_gds vth_v"


def sweep(device, corner, folder):
    polarity = 1 if device == "nmos" else -1
    rows = []
    for length in LENGTHS_UM:
        probe = f"@n.xm1.nsg13_lv_{device}"
        deck = "\n".join([
            f"gm/id sweep of sg13_lv_{device}",
            spice.header(corner),
            f"vd d 0 {polarity * VDS}",
            "vg g 0 0",
            f"xm1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u ng=1",
            ".control",
            f"save {probe}[ids] {probe}[gm] {probe}[gds] {probe}[vth]",
            f"dc vg 0 {polarity * 1.2} {polarity * 0.01}",
            f"wrdata sweep.dat {probe}[ids] {probe}[gm] {probe}[gds] {probe}[vth]",
            ".endc",
            ".end",
        ])
        values = spice.run(deck, folder, "sweep")
        vgs = np.abs(values[:, 0])
        current = np.abs(values[:, 1])
        gm, gds, vth = np.abs(values[:, 3]), np.abs(values[:, 5]), np.abs(values[:, 7])
        keep = current > 1e-12
        rows.append(np.column_stack([
            np.full(keep.sum(), length), vgs[keep], current[keep] / WIDTH_UM * 1e6,
            gm[keep] / current[keep], gm[keep] / np.maximum(gds[keep], 1e-15), vth[keep]]))
    return np.vstack(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    out = Path(args.out)
    for device in ("nmos", "pmos"):
        for corner in spice.CORNERS:
            try:
                table = sweep(device, corner, out / "runs" / f"gmid_{device}_{corner}")
            except spice.SimulationError as error:
                raise SystemExit(f"gmid: {error}") from None
            path = out / f"gmid_{device}_{corner}.csv"
            np.savetxt(path, table, fmt="%.6g", delimiter=",", header=COLUMNS.replace(" ", ","), comments="")
            print(f"wrote {path} ({len(table)} rows)")


if __name__ == "__main__":
    main()
