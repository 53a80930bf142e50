#!/usr/bin/env python3
"""Start-up figures from the startup and restart benches' raw file.

Times count from EN rising, and every logic edge is taken where the signal crosses half the always-on rail.
The release is CAL's first falling edge after EN rises, and the ramp runs from there until VOUT first reaches
1.2 V less 1 %. The input current is read from EN on, because the restart bench starts with the output charged
and VIN at 0 V, so the pass device's body diode conducts into VIN while the supplies come up.

| Figure | Definition |
|---|---|
| ready_us | DONE high and VOUT within 1 % of 1.2 V from then on; left out while VOUT ends outside 1 % |
| peak_v, final_v | highest and last VOUT |
| done_us | DONE rising |
| filter_lag_mv, ia1_fast_ua, vout_fast_v | VOUT - VFILT, A1's output current and VOUT at FAST's falling edge |
| peak_input_ma | largest current through VIN, either way, from EN rising on |
| release_kick_mv | larger of the kicks on SS and on FB at the release, below |
| ramp_slope_error | roughness of VOUT's ramp, below |

release_kick_mv: for SS and for FB, the path before the release is the least-squares line through the node over
the 2 us before it. The path after the release starts from that line's value at the edge, with the node's
least-squares slope from 2 to 4 us after the edge. Within 2 us of the edge the node may lie anywhere between the
two paths, because the soft-start ramp may begin at any moment in that time. The kick is the node's largest
distance outside them, in mV, so a step or spike of either sign counts and the ramp's own rise does not.

ramp_slope_error: at each time t in the middle 80 % of the ramp that lies at least 5 us inside it, VOUT's slope
over the 1 us centred on t (its rise across that window over 1 us) is compared with its slope over the 10 us
centred on t. The figure is the largest difference, as a fraction of the mean slope over the middle 80 %. Centred
slopes agree exactly where the slope changes at a constant rate, so a ramp that bends slowly reads near 0 and only
a change of slope within a few microseconds counts: a staircase with flat steps reads 1 or more. It is left out, with a note, where VOUT starts within 1 % of 1.2 V or the ramp is too
short to hold the 10 us window (a start from a nearly charged output)."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from rawfile import read_raw  # noqa: E402

TARGET_V = 1.2
BAND = 0.01

# release kick windows
LINE_S = 2e-6
KICK_S = 2e-6

# ramp slope windows
SHORT_S = 1e-6
LONG_S = 10e-6
GRID_S = 20e-9

VECTORS = ("v(vout)", "v(en_in)", "v(done)", "v(fast)", "v(cal)", "v(xdut.ss)", "v(xdut.fb)",
           "v(xdut.vfilt)", "i(va1)", "i(vin)")


def crossing(time, signal, level, after, rising):
    above = signal > level
    edges = above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1]
    edges = [k for k in np.nonzero(edges)[0] if time[k] >= after]
    if not edges:
        return None
    k = edges[0]
    return time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def first_rise(time, signal, level, after=-np.inf):
    return crossing(time, signal, level, after, rising=True)


def first_fall(time, signal, level, after=-np.inf):
    return crossing(time, signal, level, after, rising=False)


def line(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise ValueError(f"fewer than 3 points from {start * 1e6:.2f} to {stop * 1e6:.2f} us")
    slope, offset = np.polyfit(time[inside] - start, signal[inside], 1)
    return slope, offset


def release_kick(time, node, edge):
    """Largest distance in V of the node outside its paths before and after the edge, within KICK_S."""
    slope_before, offset = line(time, node, edge - LINE_S, edge)
    level = offset + slope_before * LINE_S
    slope_after, _ = line(time, node, edge + KICK_S, edge + 2 * KICK_S)
    window = (time > edge) & (time <= edge + KICK_S)
    if not window.any():
        raise ValueError("no point within the kick window")
    elapsed = time[window] - edge
    before = level + slope_before * elapsed
    after = level + slope_after * elapsed
    above = node[window] - np.maximum(before, after)
    below = np.minimum(before, after) - node[window]
    return max(0.0, float(above.max()), float(below.max()))


def ramp_slope_error(time, vout, edge):
    """Returns the ramp's slope error, or a reason why the ramp has none."""
    arrive_v = TARGET_V * (1 - BAND)
    if np.interp(edge, time, vout) >= arrive_v:
        return "VOUT is within 1 % of 1.2 V at the release, so there is no ramp"
    arrival = first_rise(time, vout, arrive_v, edge)
    if arrival is None:
        return "VOUT never reaches 1.2 V less 1 % after the release"
    length = arrival - edge
    start, stop = edge + 0.1 * length, arrival - 0.1 * length
    first, last = max(start, edge + LONG_S / 2), min(stop, arrival - LONG_S / 2)
    if last <= first:
        return f"the ramp lasts {length * 1e6:.1f} us, too short for the {LONG_S * 1e6:.0f} us window"
    mean = (np.interp(stop, time, vout) - np.interp(start, time, vout)) / (stop - start)
    if mean <= 0:
        return "VOUT does not rise over the middle of the ramp"
    grid = np.arange(first, last, GRID_S)

    def slope(width):
        return (np.interp(grid + width / 2, time, vout) - np.interp(grid - width / 2, time, vout)) / width

    return float(np.max(np.abs(slope(SHORT_S) - slope(LONG_S)))) / mean


def figures(waves, logic_high):
    """Returns a dict of the start-up figures from {raw vector name: array} with "time";
    raises ValueError where a vector or an event is missing."""
    for name in ("time", *VECTORS):
        if name not in waves:
            raise ValueError(f"no vector {name}")
    time = np.asarray(waves["time"])
    vout, en, done, fast, cal, ss, fb, vfilt, ia1, iin = (np.asarray(waves[name]) for name in VECTORS)
    if len(time) < 10 or any(len(np.asarray(waves[name])) != len(time) for name in VECTORS):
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
    t_cal = first_fall(time, cal, half, t_en)
    if t_cal is None:
        raise ValueError("CAL never falls after EN")
    outside = np.abs(vout - TARGET_V) > BAND * TARGET_V
    at_fast = np.searchsorted(time, t_fast)
    result = {}
    if not outside[-1]:
        last_out = time[np.nonzero(outside)[0][-1] + 1] if outside.any() else time[0]
        result["ready_us"] = (max(t_done, last_out) - t_en) * 1e6
    result |= {
        "peak_v": float(vout.max()),
        "final_v": float(vout[-1]),
        "done_us": (t_done - t_en) * 1e6,
        "filter_lag_mv": abs(vout[at_fast] - vfilt[at_fast]) * 1e3,
        "ia1_fast_ua": ia1[at_fast] * 1e6,
        "vout_fast_v": float(np.interp(t_fast, time, vout)),
        "peak_input_ma": float(np.max(np.abs(iin[time >= t_en]))) * 1e3,
        "release_kick_mv": max(release_kick(time, ss, t_cal), release_kick(time, fb, t_cal)) * 1e3,
    }
    roughness = ramp_slope_error(time, vout, t_cal)
    if isinstance(roughness, str):
        print(f"ramp_slope_error left out: {roughness}", file=sys.stderr)
    else:
        result["ramp_slope_error"] = roughness
    return result


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "startup.raw"
    data = read_raw(path)
    if "v(aon)" not in data:
        raise ValueError(f"{path} has no vector v(aon)")
    waves = {name: values.real for name, values in data.items()}
    result = figures(waves, logic_high=float(np.median(waves["v(aon)"])))
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
