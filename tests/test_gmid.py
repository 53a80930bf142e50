"""gm/ID extraction against a square-law device, a halved step and broken raw files."""

import numpy as np
import pytest

import gmid
import rawfile

# level-1 device: ID = KP/2 W/L (VGS - VTO)^2 (1 + LAMBDA VDS)
SQUARE_LAW = {
    "instance": ["M1 d g 0 0 square W=10u L=1u"],
    "library": [".model square nmos level=1 vto=0.5 kp=100u lambda=0.05"],
}


def square_law_rows(step=0.01):
    return gmid.sweep(SQUARE_LAW["instance"], SQUARE_LAW["library"], None, 1, 0.6, 27, step)


def row_at(rows, vgs):
    return min(rows, key=lambda row: abs(row["vgs"] - vgs))


def test_square_law_gm_over_id():
    row = row_at(square_law_rows(), 0.8)
    assert row["gm_id"] == pytest.approx(2 / 0.3, rel=1e-3)


def test_square_law_gm_over_gds():
    row = row_at(square_law_rows(), 0.8)
    assert row["gm_gds"] == pytest.approx(2 * (1 + 0.05 * 0.6) / (0.05 * 0.3), rel=1e-3)


def test_square_law_current_density():
    row = row_at(square_law_rows(), 0.8)
    assert row["id_per_um"] == pytest.approx(100e-6 / 2 * 10 * 0.09 * 1.03 / 10, rel=1e-3)


def test_halved_step_gives_same_gm_over_id():
    instance, op, library = gmid.kit_device("sg13_hv_nmos", 1.0)
    coarse = gmid.sweep(instance, library("tt"), op, 1, 0.6, 27, 0.01)
    fine = gmid.sweep(instance, library("tt"), op, 1, 0.6, 27, 0.005)
    for vgs in (0.6, 0.8, 1.0):
        assert row_at(fine, vgs)["gm_id"] == pytest.approx(row_at(coarse, vgs)["gm_id"], rel=0.01)


def test_pmos_sign_and_trend():
    instance, op, library = gmid.kit_device("sg13_hv_pmos", 0.4)
    rows = gmid.sweep(instance, library("tt"), op, -1, 0.6, 27, 0.01)
    strong = [row for row in rows if row["vgs"] > 1.2]
    assert all(row["gm_id"] > 0 and row["id_per_um"] > 0 and row["ft_hz"] > 0 for row in rows[5:])
    assert strong[0]["gm_id"] > strong[-1]["gm_id"]
    assert np.all(np.diff([row["id_per_um"] for row in strong]) > 0)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(ValueError):
        rawfile.read_raw(tmp_path / "absent.raw")


def test_truncated_raw_fails(tmp_path):
    good = tmp_path / "good.raw"
    text = "\n".join(
        [
            "Title: sweep",
            "No. Variables: 2",
            "No. Points: 3",
            "Variables:",
            "\t0\tv(v-sweep)\tvoltage",
            "\t1\ti(vd)\tcurrent",
            "Values:",
            " 0\t0.0", "\t1e-9",
            " 1\t0.1", "\t2e-9",
            " 2\t0.2", "\t4e-9",
        ]
    )
    good.write_text(text)
    assert rawfile.read_raw(good)["i(vd)"][2] == pytest.approx(4e-9)
    cut = tmp_path / "cut.raw"
    cut.write_text(text.rsplit("\n", 1)[0])
    with pytest.raises(ValueError):
        rawfile.read_raw(cut)


def test_garbled_header_fails(tmp_path):
    raw = tmp_path / "garbled.raw"
    raw.write_text("Title: sweep\nNo. Points: 2\nVariables:\n\t0\tv(v-sweep)\tvoltage\nValues:\n 0\t0.0\n")
    with pytest.raises(ValueError):
        rawfile.read_raw(raw)
