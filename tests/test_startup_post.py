"""Start-up figures on waveforms with a known answer."""

import numpy as np
import pytest

import startup_post

HIGH = 1.2


def waveform(done_at=134e-6, overshoot=0.03, settle_tau=5e-6, end=200e-6, step=50e-9):
    """EN at 4 us, VOUT ramps 20 mV/us from 46 us, overshoots and decays; FAST falls when DONE rises."""
    time = np.arange(0, end, step)
    en = HIGH * np.clip((time - 4e-6) / 2e-9, 0, 1)
    done = HIGH * (time >= done_at)
    fast = HIGH - done
    ramp = np.clip((time - 46e-6) * 20e3, 0, 1.2)
    after = np.clip(time - 106e-6, 0, None)
    vout = ramp + overshoot * (after > 0) * np.exp(-after / settle_tau)
    vfilt = vout - 0.2e-3
    ia1 = np.full_like(time, 2e-6)
    iin = -(vout / 1.2) * 5e-3
    return time, vout, en, done, fast, vfilt, ia1, iin


def test_ready_set_by_done():
    result = startup_post.figures(*waveform(), logic_high=HIGH)
    assert result["ready_us"] == pytest.approx(130.0, abs=0.1)
    assert result["peak_v"] == pytest.approx(1.23, abs=1e-3)
    assert result["filter_lag_mv"] == pytest.approx(0.2, abs=0.01)


def test_ready_set_by_settling():
    # 30 mV decays to 12 mV after tau ln 2.5, so VOUT re-enters the band 45.8 us after arrival
    result = startup_post.figures(*waveform(done_at=110e-6, settle_tau=50e-6), logic_high=HIGH)
    assert result["ready_us"] == pytest.approx(106 + 50 * np.log(2.5) - 4, abs=0.2)


def test_halved_overshoot():
    full = startup_post.figures(*waveform(overshoot=0.04), logic_high=HIGH)["peak_v"]
    half = startup_post.figures(*waveform(overshoot=0.02), logic_high=HIGH)["peak_v"]
    assert full - 1.2 == pytest.approx(2 * (half - 1.2), rel=0.01)


def test_end_outside_band_gives_no_ready_time():
    time, vout, *rest = waveform()
    result = startup_post.figures(time, vout * 0.95, *rest, logic_high=HIGH)
    assert "ready_us" not in result
    assert result["final_v"] == pytest.approx(1.14, abs=1e-3)


def test_no_done_fails():
    time, vout, en, done, *rest = waveform()
    with pytest.raises(ValueError):
        startup_post.figures(time, vout, en, np.zeros_like(done), *rest, logic_high=HIGH)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(ValueError):
        startup_post.main(["startup_post", str(tmp_path / "absent.raw")])


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "startup.raw"
    raw.write_text("Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(vout)\tvoltage\nValues:\n 0\t0\n\t0\n")
    with pytest.raises(ValueError):
        startup_post.main(["startup_post", str(raw)])
