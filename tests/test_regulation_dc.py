"""DC readings of the regulation bench on decks and logs with a known answer."""

import pytest

import regulation_dc

DECK = """* run at tt, 3.3 V, 27 C
.temp 27
VIN vin 0 pwl(0 0 3u {vdd})
VAON aon 0 pwl(0 0 3u {vdd_aon})
VREFS vref_source 0 pwl(0 0 3u 0.6)
IBS 0 ibias pwl(0 0 3u 1u)
VBT0 b_t0 0 0
VBT1 b_t1 0 0
VBT2 b_t2 0 0
VBT3 b_t3 0 0
VBT4 b_t4 0 0
VEXTRA profile light_level 0
.control
tran 100n 137u 0 100n uic
.endc
.end
"""


def log(values, extra=""):
    return extra + "".join(f"select{index}_v = {value}\n" for index, value in enumerate(values))


def test_bit_levels_follow_the_code_lsb_first():
    assert regulation_dc.bit_levels(22, 1.2) == [0, 1.2, 1.2, 0, 1.2]
    assert regulation_dc.bit_levels(1, 1.0) == [1.0, 0, 0, 0, 0]


@pytest.mark.parametrize("code", [32, -1, 2.5])
def test_bit_levels_refuse_a_code_outside_five_bits(code):
    with pytest.raises(ValueError):
        regulation_dc.bit_levels(code, 1.2)


def test_dc_deck_swaps_sources_temperature_and_control():
    deck = regulation_dc.dc_deck(DECK, 1, 3.3, 1.2, -40.0)
    assert ".temp -40.0" in deck and ".temp 27" not in deck
    assert "BBT0 b_t0 0 v = v(select) < 2.5 ? 1.2 : 0.0" in deck
    assert "BBT4 b_t4 0 v = v(select) < 2.5 ? 0.0 : 1.2" in deck
    assert "VBT" not in deck and "VEXTRA" not in deck
    assert "tran 100n" not in deck and "dc vselect 0 4 0.05" in deck
    assert "VIN vin 0 3.3\n" in deck and "IBS 0 ibias 1u\n" in deck and "pwl" not in deck
    assert "out_v[20]" in deck and "out_v[80]" in deck and "out_v[0]" not in deck


@pytest.mark.parametrize("drop", ["VBT3 b_t3 0 0\n", "VEXTRA profile light_level 0\n", ".temp 27\n", ".control\n",
                                  "VAON aon 0 pwl(0 0 3u {vdd_aon})\n"])
def test_dc_deck_fails_on_a_missing_line(drop):
    with pytest.raises(ValueError):
        regulation_dc.dc_deck(DECK.replace(drop, ""), 1, 3.3, 1.2, 27.0)


def test_readings_and_figures_pick_the_worse_load_in_both_orders():
    own = regulation_dc.readings(log([1.197, 1.205, 1.210, 1.180]))
    swapped = regulation_dc.readings(log([1.195, 1.203, 1.220, 1.199]))
    result = regulation_dc.figures({27.0: own, -40.0: swapped, 125.0: own}, 27.0)
    assert result["light_mv"] == pytest.approx(5.0)
    assert result["heavy_mv"] == pytest.approx(-3.0)
    assert result["error_mv"] == pytest.approx(5.0)
    assert result["pretrim_mv"] == pytest.approx(20.0)
    assert result["cold_mv"] == pytest.approx(5.0)
    assert result["hot_mv"] == pytest.approx(5.0)


def test_halved_error_reads_half():
    full = regulation_dc.readings(log([1.2, 1.208, 1.2, 1.2]))
    half = regulation_dc.readings(log([1.2, 1.204, 1.2, 1.2]))
    assert regulation_dc.error_mv(half, "code") == pytest.approx(regulation_dc.error_mv(full, "code") / 2)


@pytest.mark.parametrize("text", [
    log([1.2, 1.2, 1.2]),
    log([1.2, 1.2, 1.2, 1.2], "Error: The operating point could not be simulated successfully.\n"),
    log([1.2, 1.2, 1.2, 1.2], "Instance: a.xlogic.acal   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.\n"),
    "select0_v = \nselect1_v = nan-ish\n",
])
def test_readings_fail_on_a_missing_or_garbled_log(text):
    with pytest.raises(ValueError):
        regulation_dc.readings(text)
