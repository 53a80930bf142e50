"""Excursion measurement on waveforms with a known answer."""

import numpy as np
import pytest

import excursion


def waveform(droop_mv, overshoot_mv, step_s=10e-9, rise_first=True, low=1e-4, high=0.02):
    """Load edges of 1 us at 10 us and 60 us; the output dips or peaks by the given amounts and recovers."""
    time = np.arange(0, 100e-6, step_s)
    first, second = (low, high) if rise_first else (high, low)
    load = np.full_like(time, first)
    ramp_up = np.clip((time - 10e-6) / 1e-6, 0, 1)
    ramp_back = np.clip((time - 60e-6) / 1e-6, 0, 1)
    load = first + (second - first) * ramp_up + (first - second) * ramp_back
    vout = np.full_like(time, 1.2)
    for edge, amount in ((10e-6, 1), (60e-6, -1)):
        after = np.clip(time - edge, 0, None)
        shape = (after / 2e-6) * np.exp(1 - after / 2e-6)
        rising_here = (edge == 10e-6) == rise_first
        size = droop_mv if rising_here else overshoot_mv
        vout += (-1 if rising_here else 1) * size * 1e-3 * shape
    return time, vout, load


def test_known_step():
    rise, fall = excursion.excursions(*waveform(40.0, 25.0))
    assert rise == pytest.approx(40.0, rel=0.01)
    assert fall == pytest.approx(25.0, rel=0.01)


def test_halved_step():
    rise, fall = excursion.excursions(*waveform(20.0, 12.5))
    assert rise == pytest.approx(20.0, rel=0.01)
    assert fall == pytest.approx(12.5, rel=0.01)


def test_halved_time_step_agrees():
    coarse = excursion.excursions(*waveform(40.0, 25.0, step_s=20e-9))
    fine = excursion.excursions(*waveform(40.0, 25.0, step_s=10e-9))
    assert coarse == pytest.approx(fine, rel=0.01)


def test_edges_swapped():
    rise, fall = excursion.excursions(*waveform(35.0, 15.0, rise_first=False))
    assert rise == pytest.approx(35.0, rel=0.01)
    assert fall == pytest.approx(15.0, rel=0.01)


def test_unequal_values_in_both_orders():
    a = excursion.excursions(*waveform(45.0, 10.0))
    b = excursion.excursions(*waveform(10.0, 45.0))
    assert a[0] == pytest.approx(b[1], rel=0.01) and a[1] == pytest.approx(b[0], rel=0.01)


def test_wrong_direction_reads_negative():
    time, vout, load = waveform(0.0, 0.0)
    vout = vout + 5e-3 * (load - load.min()) / (load.max() - load.min())
    rise, fall = excursion.excursions(time, vout, load)
    assert rise < 0 < rise + 6 and fall < 0


def test_no_edge_fails():
    time, vout, load = waveform(40.0, 25.0)
    with pytest.raises(ValueError):
        excursion.excursions(time, vout, np.full_like(load, 1e-4))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(ValueError):
        excursion.main(["excursion", str(tmp_path / "absent.raw")])


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "load_step.raw"
    raw.write_text("Title: x\nNo. Variables: 3\nNo. Points: 4\nVariables:\n\t0\ttime\ttime\n\t1\tv(vout)\tvoltage\nValues:\n")
    with pytest.raises(ValueError):
        excursion.main(["excursion", str(raw)])


def test_raw_round_trip(tmp_path, capsys):
    time, vout, load = waveform(30.0, 20.0, step_s=50e-9)
    lines = ["Title: load step", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 3",
             f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime", "\t1\tv(vout)\tvoltage",
             "\t2\ti(vsense)\tcurrent", "Values:"]
    for k in range(len(time)):
        lines += [f" {k}\t{time[k]:.12e}", f"\t{vout[k]:.12e}", f"\t{load[k]:.12e}", ""]
    raw = tmp_path / "load_step.raw"
    raw.write_text("\n".join(lines))
    assert excursion.main(["excursion", str(raw)]) == 0
    out = capsys.readouterr().out.split("\n")
    assert float(out[0].split("=")[1]) == pytest.approx(30.0, rel=0.01)
    assert float(out[1].split("=")[1]) == pytest.approx(20.0, rel=0.01)
