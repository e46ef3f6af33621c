#!/usr/bin/env python3
"""Hold the VPX law fitted at tt to its typical values, so that a weakened VPX branch is caught."""

import argparse
import json
import math
import sys
from pathlib import Path

import astgate_model

# the law as fitted at tt to the clean Schmitt, which the datasheet quotes as typical
TYPICAL_VTH0 = 2.19
TYPICAL_RANGE = 1.01
# three times the fit's rms residual at tt, and a tenth of the range
TOLERANCE = 0.1
PHRASE = "vpx law off its typical values"


def check(params):
    if params.get("corner") != "tt":
        raise ValueError(f"the parameters come from corner {params.get('corner')}, not tt")
    figures = astgate_model.law_figures(params["law"])
    if not all(math.isfinite(value) for value in figures.values()):
        raise ValueError(f"the law's figures are not finite: {figures}")
    misses = []
    for name, value, typical in (("VTH at VPX = 0", figures["vth0_v"], TYPICAL_VTH0),
                                 ("VTH range", figures["range_v"], TYPICAL_RANGE)):
        if abs(value - typical) > TOLERANCE:
            misses.append(f"{name} {value:.3f} V against {typical:.2f} V")
    return figures, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the fitted VPX law at tt to its typical values.")
    parser.add_argument("params", help="model_params.json of a model bench run at tt")
    args = parser.parse_args(argv)

    try:
        params = json.loads(Path(args.params).read_text())
        figures, misses = check(params)
    except OSError as error:
        print(f"law-check: can't read {args.params}: {error.strerror}", file=sys.stderr)
        return 2
    except (ValueError, KeyError, TypeError, astgate_model.ModelError) as error:
        print(f"law-check: {args.params}: {error}", file=sys.stderr)
        return 2

    print(f"law-check: VTH(VPX=0) {figures['vth0_v']:.3f} V (typical {TYPICAL_VTH0:.2f} V), "
          f"range {figures['range_v']:.3f} V (typical {TYPICAL_RANGE:.2f} V), VTL {figures['vtl_v']:.3f} V, "
          f"fit residual {params['law']['residual_mv']:.1f} mV rms, tolerance {TOLERANCE:g} V")
    if misses:
        print(f"law-check: {PHRASE}: {'; '.join(misses)}")
        return 1
    print("law-check: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
