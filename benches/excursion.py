#!/usr/bin/env python3
"""Output excursion on the two load edges of the load_step bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from rawfile import read_raw  # noqa: E402

BASELINE_S = 2e-6
EDGE_SETTLE = 0.05


def edges(load):
    """Indices where the load crosses half its span, as (rising, falling) lists."""
    low, high = load.min(), load.max()
    if not high - low > 0:
        raise ValueError("the load does not step")
    above = load > (low + high) / 2
    changes = np.nonzero(above[1:] != above[:-1])[0] + 1
    rising = [k for k in changes if above[k]]
    falling = [k for k in changes if not above[k]]
    return rising, falling


def edge_start(load, k, level):
    """Last sample before crossing k at which the load was still within 5 % of the span of its old level."""
    span = load.max() - load.min()
    j = k
    while j > 0 and abs(load[j] - level) > EDGE_SETTLE * span:
        j -= 1
    return j


def excursions(time, vout, load):
    """Returns (rise_mv, fall_mv): the drop after the load rises and the overshoot after it falls,
    each from the output's mean over the 2 us before that edge starts."""
    if not (len(time) == len(vout) == len(load)) or len(time) < 10:
        raise ValueError("vectors are missing or of unequal length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    rising, falling = edges(load)
    if len(rising) != 1 or len(falling) != 1:
        raise ValueError(f"expected one rising and one falling load edge, found {len(rising)} and {len(falling)}")
    starts = {
        "rise": edge_start(load, rising[0], load.min()),
        "fall": edge_start(load, falling[0], load.max()),
    }
    order = sorted(starts.values())
    result = {}
    for name, start in starts.items():
        if time[start] - time[0] < BASELINE_S:
            raise ValueError(f"less than {BASELINE_S * 1e6:.0f} us of output before the {name} edge")
        before = (time >= time[start] - BASELINE_S) & (time <= time[start])
        baseline = vout[before].mean()
        later = [s for s in order if s > start]
        stop = later[0] if later else len(time)
        window = vout[start:stop]
        if name == "rise":
            result[name] = (baseline - window.min()) * 1e3
        else:
            result[name] = (window.max() - baseline) * 1e3
    return result["rise"], result["fall"]


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "load_step.raw"
    data = read_raw(path)
    for name in ("time", "v(vout)", "i(vsense)"):
        if name not in data:
            raise ValueError(f"{path} has no vector {name}")
    rise, fall = excursions(data["time"].real, data["v(vout)"].real, data["i(vsense)"].real)
    print(f"rise_mv = {rise:.3f}")
    print(f"fall_mv = {fall:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
