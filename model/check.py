import argparse
import glob
import os
import re
import sys

import numpy as np

from measure import MeasureError
from model.bench import read_sweep
from model.report import figures


def transistor_points(runs):
    """Output power and efficiency of each sweep run, by its input power."""
    points = {}
    for folder in glob.glob(os.path.join(runs, "spec", "sweep", "*")):
        match = re.search(r"_pin_dbm_(-?\d+(?:\.\d+)?)", os.path.basename(folder))
        if not match:
            raise MeasureError(f"{folder}: run folder names no pin_dbm")
        values = figures(os.path.join(folder, "post.log"))
        if "pout_dbm" not in values or "eff_pct" not in values:
            raise MeasureError(f"{folder}: post.log has no pout_dbm or eff_pct")
        points[float(match.group(1))] = (values["pout_dbm"], values["eff_pct"])
    if not points:
        raise MeasureError(f"{runs}: no sweep runs")
    return dict(sorted(points.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model sweep against transistor points")
    parser.add_argument("runs", help="signoff sim --out folder of the sweep study")
    parser.add_argument("model", help="the model's sweep table (sweep_high.txt)")
    args = parser.parse_args(argv)
    try:
        points = transistor_points(args.runs)
        model = read_sweep(args.model)
    except (MeasureError, OSError) as error:
        print(f"sweep-check: {error}", file=sys.stderr)
        return 1

    print("| Pin (dBm) | Transistors (dBm) | Model (dBm) | Error (dB) | Efficiency, transistors (%) | Model (%) |")
    print("|---|---|---|---|---|---|")
    for pin, (pout, eff) in points.items():
        if not model["pin_dbm"][0] <= pin <= model["pin_dbm"][-1]:
            print(f"sweep-check: {pin} dBm lies outside the model's sweep", file=sys.stderr)
            return 1
        model_pout = np.interp(pin, model["pin_dbm"], model["pout_dbm"])
        model_eff = np.interp(pin, model["pin_dbm"], model["eff_pct"])
        print(f"| {pin:g} | {pout:.2f} | {model_pout:.2f} | {model_pout - pout:+.2f} | {eff:.1f} | {model_eff:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
