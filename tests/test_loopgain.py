"""Tian's loop gain and its margins against loops with a known answer."""

import os
import subprocess

import numpy as np
import pytest

import loopgain

FREQUENCY = np.logspace(0, 8, 801)


def two_pole(gain, first_hz, second_hz):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))


def two_pole_margin(gain, first_hz, second_hz):
    """Phase margin of the two-pole loop, from |T| = 1 solved numerically on a fine grid."""
    fine = np.logspace(0, 8, 200001)
    s = 2j * np.pi * fine
    loop = gain / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[k]))


def injections(loop, ratio):
    """Voltage and current injection results of a loop whose driving and load impedances are in this ratio."""
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    return -tv, np.ones_like(tv), ti / (1 + ti)


@pytest.mark.parametrize("ratio", [0.3, 3.0])
def test_combination_recovers_loop(ratio):
    loop = two_pole(1e3, 100, 1e5)
    assert np.allclose(loopgain.tian(*injections(loop, ratio)), loop, rtol=1e-9)


def test_two_pole_margin():
    loop = two_pole(1e3, 100, 1e5)
    pm, gain_margin, count, _ = loopgain.margins(FREQUENCY, loop)
    assert pm == pytest.approx(two_pole_margin(1e3, 100, 1e5), abs=0.5)
    assert count == 1 and not np.isfinite(gain_margin)


def test_halved_gain_moves_margin():
    full = loopgain.margins(FREQUENCY, two_pole(1e3, 100, 1e5))[0]
    half = loopgain.margins(FREQUENCY, two_pole(500, 100, 1e5))[0]
    assert half == pytest.approx(two_pole_margin(500, 100, 1e5), abs=0.5)
    assert half > full + 5


def test_gain_margin_of_three_poles():
    s = 2j * np.pi * FREQUENCY
    pole = 2 * np.pi * 1e4
    loop = 2.0 / (1 + s / pole) ** 3
    # phase is -180 at sqrt(3) x pole, where |T| = 2 / 8
    assert loopgain.margins(FREQUENCY, loop)[1] == pytest.approx(20 * np.log10(4), abs=0.1)


def shaped_loop(phase_points):
    """A loop drawn by hand: |T| crosses unity downwards at 1 kHz, upwards at 30 kHz and downwards at 1 MHz,
    with the phase interpolated through the given (frequency, degrees) points."""
    log_f = np.log10(FREQUENCY)
    log_magnitude = np.interp(log_f, [0, 3, 4, 4.477, 5, 6, 8], [3, 0, -0.5, 0, 0.5, 0, -2])
    phase = np.interp(log_f, *zip(*phase_points))
    return 10 ** log_magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, last", [(-150, -100), (-100, -150)])
def test_worst_of_three_crossings_in_both_orders(first, last):
    loop = shaped_loop([(0, -90), (3, first), (4.477, -120), (6, last), (8, -170)])
    pm, _, count, _ = loopgain.margins(FREQUENCY, loop)
    assert count == 3
    assert pm == pytest.approx(180 + min(first, last), abs=0.5)


def test_never_unity_fails():
    with pytest.raises(ValueError):
        loopgain.margins(FREQUENCY, np.full(FREQUENCY.shape, 0.5 + 0j))


SPICE_LOOP = """* loop with a known gain: gm into Rs at the amplifier side, Zl = R || C at the pass side
G1 ga 0 gp 0 1m
RS ga 0 20k
VPROBE gp ga dc 0 ac {v_ac}
IPROBE 0 gp dc 0 ac {i_ac}
RL gp 0 60k
CL gp 0 1n
.control
set filetype=ascii
ac dec 20 1 1e8
write {raw} {vectors}
.endc
.end
"""


def test_spice_loop_known_answer(tmp_path):
    for name, v_ac, i_ac, vectors in (("stability_v.raw", 1, 0, "v(ga) v(gp)"), ("stability_i.raw", 0, 1, "i(vprobe)")):
        deck = tmp_path / (name + ".sp")
        deck.write_text(SPICE_LOOP.format(v_ac=v_ac, i_ac=i_ac, raw=tmp_path / name, vectors=vectors))
        subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True,
                       env=dict(os.environ, PDK="ihp-sg13g2"))
    voltage = loopgain.read_raw(tmp_path / "stability_v.raw")
    current = loopgain.read_raw(tmp_path / "stability_i.raw")
    frequency = voltage["frequency"].real
    loop = loopgain.tian(voltage["v(ga)"], voltage["v(gp)"], current["i(vprobe)"])
    s = 2j * np.pi * frequency
    zl = 60e3 / (1 + s * 60e3 * 1e-9)
    expected = 1e-3 * 20e3 * zl / (20e3 + zl)
    assert np.allclose(loop, expected, rtol=1e-3)
    assert loopgain.main(["loopgain", str(tmp_path)]) == 0


def test_missing_raw_fails(tmp_path):
    with pytest.raises(ValueError):
        loopgain.main(["loopgain", str(tmp_path)])


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "stability_v.raw").write_text("Title: x\nFlags: complex\nNo. Variables: 2\nNo. Points: 2\n"
                                              "Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(ga)\tvoltage\n"
                                              "Values:\n 0\t1,0\n\t1,x\n")
    (tmp_path / "stability_i.raw").write_text("")
    with pytest.raises(ValueError):
        loopgain.main(["loopgain", str(tmp_path)])
