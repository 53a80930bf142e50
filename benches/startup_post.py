#!/usr/bin/env python3
"""Start-up figures from the startup and restart benches' raw file.

ready_us is the time from EN rising until DONE is high and VOUT has stayed within 1 % of 1.2 V since.
peak_v is the highest VOUT. At FAST's falling edge it also gives VOUT - VFILT and A1's output current."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from rawfile import read_raw  # noqa: E402

TARGET_V = 1.2
BAND = 0.01


def first_rise(time, signal, level):
    above = signal > level
    rising = np.nonzero(above[1:] & ~above[:-1])[0]
    if len(rising) == 0:
        return None
    k = rising[0]
    return time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def first_fall(time, signal, level, after):
    above = signal > level
    falling = np.nonzero(~above[1:] & above[:-1])[0]
    falling = [k for k in falling if time[k] >= after]
    if not falling:
        return None
    k = falling[0]
    return time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def figures(time, vout, en, done, fast, vfilt, ia1, iin, logic_high):
    """Returns a dict of the start-up figures; raises ValueError where an event is missing.
    ready_us is left out while VOUT ends outside 1 %, because the run then shows no ready time."""
    vectors = (vout, en, done, fast, vfilt, ia1, iin)
    if len(time) < 10 or any(len(v) != len(time) for v in vectors):
        raise ValueError("vectors are missing or of unequal length")
    half = logic_high / 2
    t_en = first_rise(time, en, half)
    if t_en is None:
        raise ValueError("EN never rises")
    t_done = first_rise(time, done, half)
    if t_done is None:
        raise ValueError("DONE never rises")
    t_fast = first_fall(time, fast, half, t_en)
    if t_fast is None:
        raise ValueError("FAST never falls after EN")
    outside = np.abs(vout - TARGET_V) > BAND * TARGET_V
    at_fast = np.searchsorted(time, t_fast)
    result = {}
    if not outside[-1]:
        last_out = time[np.nonzero(outside)[0][-1] + 1] if outside.any() else time[0]
        result["ready_us"] = (max(t_done, last_out) - t_en) * 1e6
    return result | {
        "peak_v": float(vout.max()),
        "final_v": float(vout[-1]),
        "done_us": (t_done - t_en) * 1e6,
        "filter_lag_mv": abs(vout[at_fast] - vfilt[at_fast]) * 1e3,
        "ia1_fast_ua": ia1[at_fast] * 1e6,
        "peak_input_ma": float(np.max(np.abs(iin))) * 1e3,
    }


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "startup.raw"
    data = read_raw(path)
    names = ("time", "v(vout)", "v(en_in)", "v(done)", "v(fast)", "v(xdut.vfilt)", "i(va1)", "i(vin)", "v(aon)")
    for name in names:
        if name not in data:
            raise ValueError(f"{path} has no vector {name}")
    values = [data[name].real for name in names]
    result = figures(*values[:8], logic_high=float(np.median(values[8])))
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
