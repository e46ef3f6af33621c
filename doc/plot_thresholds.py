#!/usr/bin/env python3
"""Plot VTH and VTL against VPX: the Schmitt simulated by the model bench, and the law fitted to it."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import astgate_model  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", help="model_params.json of a model bench run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="input thresholds at tt")
    args = parser.parse_args()

    params = json.loads(Path(args.params).read_text())
    law = params["law"]
    points = np.asarray(law["points"], dtype=float)
    if points.ndim != 2 or points.shape[1] != 3:
        raise SystemExit(f"plot_thresholds: {args.params} holds no VPX, VTH and VTL points")
    vpx = np.linspace(0, law["vdd"], 200)
    vtl = astgate_model.vtl(law["vdd"], law["vtn"], law["vtp"], law["beta_ratio"])

    figure, axis = plt.subplots(figsize=(6, 4), dpi=90)
    axis.plot(points[:, 0], points[:, 1], "o", color="tab:red", label="VTH, transistors")
    axis.plot(points[:, 0], points[:, 2], "s", color="tab:blue", label="VTL, transistors")
    axis.plot(vpx, astgate_model.vth(vpx, law), color="tab:red", label="VTH, fitted law")
    axis.plot(vpx, np.full_like(vpx, vtl), color="tab:blue", label="VTL, fitted law")
    axis.set_xlabel("VPX (V)")
    axis.set_ylabel("IN threshold (V)")
    axis.set_title(args.title)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
