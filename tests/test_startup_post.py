"""Start-up figures on waveforms with a known answer."""

import numpy as np
import pytest

import startup_post

HIGH = 1.2
RELEASE = 46e-6


def waveform(done_at=134e-6, overshoot=0.03, settle_tau=5e-6, end=200e-6, step=50e-9):
    """EN at 4 us, CAL from 2 to 46 us, VOUT ramps 20 mV/us from 46 us, overshoots and decays;
    FAST falls when DONE rises."""
    time = np.arange(0, end, step)
    en = HIGH * np.clip((time - 4e-6) / 2e-9, 0, 1)
    done = HIGH * (time >= done_at)
    cal = HIGH * (time >= 2e-6) * np.clip((RELEASE - time) / 100e-9 + 0.5, 0, 1)
    ramp = np.clip((time - RELEASE) * 20e3, 0, 1.2)
    after = np.clip(time - 106e-6, 0, None)
    vout = ramp + overshoot * (after > 0) * np.exp(-after / settle_tau)
    return {
        "time": time, "v(vout)": vout, "v(en_in)": en, "v(done)": done, "v(fast)": HIGH - done,
        "v(cal)": cal, "v(xdut.ss)": ramp / 2, "v(xdut.fb)": vout / 2, "v(xdut.vfilt)": vout - 0.2e-3,
        "i(va1)": np.full_like(time, 2e-6), "i(vin)": -(vout / 1.2) * 5e-3,
    }


def kicked(waves, node, size):
    """Adds a kick of the given size that holds for 0.3 us after the release and then decays in 0.2 us."""
    time = waves["time"]
    late = np.clip(time - RELEASE - 0.3e-6, 0, None)
    waves[node] = waves[node] + size * (time > RELEASE) * np.exp(-late / 0.2e-6)
    return waves


def staircase(waves, period=4.5e-6, rise=0.4e-6):
    """VOUT in steps every period, at the ramp's mean slope."""
    time = waves["time"]
    elapsed = np.clip(time - RELEASE, 0, None)
    steps = np.floor(elapsed / period) + np.clip((elapsed % period) / rise, 0, 1)
    waves["v(vout)"] = np.minimum(steps * period * 20e3, 1.2)
    return waves


def write_raw(path, waves):
    names = list(waves)
    lines = ["Title: startup", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(waves['time'])}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(waves["time"])):
        lines += [f" {point}\t{waves[names[0]][point]:.12e}"]
        lines += [f"\t{waves[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_ready_set_by_done():
    result = startup_post.figures(waveform(), logic_high=HIGH)
    assert result["ready_us"] == pytest.approx(130.0, abs=0.1)
    assert result["peak_v"] == pytest.approx(1.23, abs=1e-3)
    assert result["filter_lag_mv"] == pytest.approx(0.2, abs=0.01)
    assert result["vout_fast_v"] == pytest.approx(1.2 + 0.03 * np.exp(-28 / 5), abs=1e-4)
    assert result["peak_input_ma"] == pytest.approx(5.125, abs=0.01)


def test_ready_set_by_settling():
    # 30 mV decays to 12 mV after tau ln 2.5, so VOUT re-enters the band 45.8 us after arrival
    result = startup_post.figures(waveform(done_at=110e-6, settle_tau=50e-6), logic_high=HIGH)
    assert result["ready_us"] == pytest.approx(106 + 50 * np.log(2.5) - 4, abs=0.2)


def test_halved_overshoot():
    full = startup_post.figures(waveform(overshoot=0.04), logic_high=HIGH)["peak_v"]
    half = startup_post.figures(waveform(overshoot=0.02), logic_high=HIGH)["peak_v"]
    assert full - 1.2 == pytest.approx(2 * (half - 1.2), rel=0.01)


def test_end_outside_band_gives_no_ready_time():
    waves = waveform()
    waves["v(vout)"] = waves["v(vout)"] * 0.95
    result = startup_post.figures(waves, logic_high=HIGH)
    assert "ready_us" not in result
    assert result["final_v"] == pytest.approx(1.14, abs=1e-3)


def test_input_current_counted_from_enable():
    waves = waveform()
    waves["i(vin)"] = waves["i(vin)"] + 0.2 * (np.abs(waves["time"] - 1e-6) < 0.1e-6)
    waves["i(vin)"] = waves["i(vin)"] - 0.04 * (np.abs(waves["time"] - 50e-6) < 0.1e-6)
    # the 0.2 A reverse spike before EN is left out; VOUT is 80 mV at 50 us
    result = startup_post.figures(waves, logic_high=HIGH)
    assert result["peak_input_ma"] == pytest.approx(40 + 5 * 0.08 / 1.2, abs=0.01)


def test_clean_release_and_straight_ramp():
    result = startup_post.figures(waveform(), logic_high=HIGH)
    assert result["release_kick_mv"] < 0.01
    assert result["ramp_slope_error"] < 0.01


def test_staircase_fails_smoothness():
    assert startup_post.figures(staircase(waveform()), logic_high=HIGH)["ramp_slope_error"] > 1


def test_bending_ramp_passes_smoothness():
    waves = waveform()
    elapsed = np.clip(waves["time"] - RELEASE, 0, None)
    waves["v(vout)"] = np.minimum(25e3 * elapsed - 8e7 * elapsed**2, 1.2)
    assert startup_post.figures(waves, logic_high=HIGH)["ramp_slope_error"] < 0.01


def test_short_ramp_gives_no_smoothness():
    waves = waveform()
    waves["v(vout)"] = np.minimum(1.1 + np.clip(waves["time"] - RELEASE, 0, None) * 20e3, 1.2)
    assert "ramp_slope_error" not in startup_post.figures(waves, logic_high=HIGH)


@pytest.mark.parametrize("ss_kick, fb_kick", [(0.02, 0.008), (0.008, -0.02)])
def test_kick_takes_the_worst_node(ss_kick, fb_kick):
    # the ramp has risen 0.5 mV by the first point after the release, which a falling kick lands below
    waves = kicked(kicked(waveform(), "v(xdut.ss)", ss_kick), "v(xdut.fb)", fb_kick)
    assert startup_post.figures(waves, logic_high=HIGH)["release_kick_mv"] == pytest.approx(20, abs=0.6)


def test_halved_kick():
    full = startup_post.figures(kicked(waveform(), "v(xdut.ss)", 0.02), logic_high=HIGH)["release_kick_mv"]
    half = startup_post.figures(kicked(waveform(), "v(xdut.ss)", 0.01), logic_high=HIGH)["release_kick_mv"]
    assert full == pytest.approx(2 * half, rel=0.01)


def test_no_done_fails():
    waves = waveform()
    waves["v(done)"] = np.zeros_like(waves["v(done)"])
    with pytest.raises(ValueError):
        startup_post.figures(waves, logic_high=HIGH)


def test_raw_file_gives_every_figure(tmp_path, capsys):
    waves = waveform()
    write_raw(tmp_path / "startup.raw", waves | {"v(aon)": np.full_like(waves["time"], HIGH)})
    startup_post.main(["startup_post", str(tmp_path / "startup.raw")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ready_us"]) == pytest.approx(130.0, abs=0.1)
    assert {"release_kick_mv", "ramp_slope_error", "vout_fast_v", "peak_input_ma"} <= set(printed)


@pytest.mark.parametrize("name", ["v(cal)", "v(xdut.ss)", "v(xdut.fb)"])
def test_missing_vector_fails(tmp_path, name):
    waves = waveform()
    waves["v(aon)"] = np.full_like(waves["time"], HIGH)
    del waves[name]
    write_raw(tmp_path / "startup.raw", waves)
    with pytest.raises(ValueError):
        startup_post.main(["startup_post", str(tmp_path / "startup.raw")])


def test_missing_raw_fails(tmp_path):
    with pytest.raises(ValueError):
        startup_post.main(["startup_post", str(tmp_path / "absent.raw")])


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "startup.raw"
    raw.write_text("Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(vout)\tvoltage\nValues:\n 0\t0\n\t0\n")
    with pytest.raises(ValueError):
        startup_post.main(["startup_post", str(raw)])
