#!/usr/bin/env python3
"""Loop gain at the pass gate by Tian's method, and its margins.

The stability deck writes two AC runs: stability_v.raw with a 1 V series injection (vectors v(ga), the
amplifiers' side, and v(gp), the pass device's side) and stability_i.raw with a 1 A shunt injection into
the pass side (the current i(vprobe) of the series source, which runs from gp to ga)."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from rawfile import read_raw  # noqa: E402


def tian(v_amp, v_pass, i_probe):
    """Middlebrook's combination T = (Tv Ti - 1) / (Tv + Ti + 2) of the two injections."""
    tv = -v_amp / v_pass
    ti = i_probe / (1 - i_probe)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, loop):
    """Worst phase margin over the unity crossings, gain margin, and the count of unity crossings."""
    magnitude = np.abs(loop)
    if np.any(~np.isfinite(magnitude)) or len(frequency) < 10:
        raise ValueError("loop gain has missing or non-finite points")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    above = magnitude > 1
    crossings = np.nonzero(above[1:] != above[:-1])[0]
    if magnitude[0] <= 1 or len(crossings) == 0:
        raise ValueError("loop gain never falls through unity")
    margins_deg = []
    for k in crossings:
        share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        at = phase[k] + share * (phase[k + 1] - phase[k])
        margins_deg.append(180 + at)
    gain_margin = np.inf
    for k in range(len(phase) - 1):
        for target in (-180, -540):
            if (phase[k] - target) * (phase[k + 1] - target) <= 0 and phase[k] != phase[k + 1]:
                share = (phase[k] - target) / (phase[k] - phase[k + 1])
                level = np.log(magnitude[k]) + share * (np.log(magnitude[k + 1]) - np.log(magnitude[k]))
                if level < 0:
                    gain_margin = min(gain_margin, -20 * level / np.log(10))
    unity_hz = frequency[crossings[-1]]
    return min(margins_deg), gain_margin, len(crossings), unity_hz


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    voltage = read_raw(folder / "stability_v.raw")
    current = read_raw(folder / "stability_i.raw")
    for data, names in ((voltage, ("frequency", "v(ga)", "v(gp)")), (current, ("frequency", "i(vprobe)"))):
        for name in names:
            if name not in data:
                raise ValueError(f"raw file has no vector {name}")
    frequency = voltage["frequency"].real
    if not np.allclose(frequency, current["frequency"].real):
        raise ValueError("the two injections were not run at the same frequencies")
    loop = tian(voltage["v(ga)"], voltage["v(gp)"], current["i(vprobe)"])
    pm, gain_margin, count, unity = margins(frequency, loop)
    print(f"pm_deg = {pm:.2f}")
    if np.isfinite(gain_margin):
        print(f"gain_margin_db = {gain_margin:.2f}")
    print(f"unity_crossings = {count}")
    print(f"unity_khz = {unity / 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
