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
.subckt cal_logic VDD_AON VSS CLK_IN EN_IN CMP_LV EN_A CAL FAST BLEED CRST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DONE
XBCLK CLK_CELL CLK_IN VDD_AON VSS sg13g2_buf_1
AIN [CLK_CELL EN_CELL CMP_CELL] [CLK_D EN_D CMP_D] cal_adc
ACAL [CLK_D EN_D CMP_D] [EN_A_D CAL_D FAST_D BLEED_D CRST_D TRIM4_D TRIM3_D TRIM2_D TRIM1_D
+ TRIM0_D DONE_D] cal_cosim
AOUT [EN_A_D CAL_D] [EN_A_B CAL_B] cal_dac
XBENA EN_A EN_A_B VDD_AON VSS sg13g2_buf_1
.ends
.control
tran 100n 137u 0 100n uic
.endc
.end
"""


STATE = {node: 0.5 for node in regulation_dc.STATE_NODES}
STATE["vout"] = 1.2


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
    deck = regulation_dc.dc_deck(DECK, 1, 3.3, 1.2, -40.0, STATE)
    assert ".temp -40.0" in deck and ".temp 27" not in deck
    assert "VBT0 b_t0 0 1.2\n" in deck and "VBT4 b_t4 0 0.0\n" in deck and "VEXTRA" not in deck
    code_sweep = deck.index("alter vbt0 dc = 1.2")
    mid_sweep = deck.index("alter vbt4 dc = 1.2")
    assert code_sweep < mid_sweep and deck.count("dc vselect 0 2 0.05") == 2
    assert "tran 100n" not in deck
    assert "VIN vin 0 3.3\n" in deck and "IBS 0 ibias 1u\n" in deck and "pwl" not in deck
    # code heavy and light after the first sweep, mid heavy and light after the second
    first, second = deck[code_sweep:mid_sweep], deck[mid_sweep:]
    assert first.index("v(vout)[20]") < first.index('"select0_v') < first.index("v(vout)[40]") < first.index('"select1_v')
    assert second.index("v(vout)[20]") < second.index('"select3_v') < second.index("v(vout)[40]") < second.index('"select2_v')
    assert "AIN " not in deck and "ACAL " not in deck and "AOUT " not in deck and "TRIM0_D DONE_D" not in deck
    assert "XBCLK CLK_CELL" in deck and "XBENA EN_A EN_A_B" in deck and "RHOLD0 EN_A_B VSS 1k" in deck
    nodesets = [line for line in deck.splitlines() if line.startswith(".nodeset ")]
    assert [len(line.split()) - 1 for line in nodesets] == [8, 2]
    assert nodesets[0].startswith(".nodeset v(ga)=0.5 v(vout)=1.2 v(xdut.fb)=0.5")
    assert nodesets[1] == ".nodeset v(xdut.xa1.hold)=0.5 v(xdut.xa1.tail)=0.5"
    assert "optran 1 1 1 5u 1m 0" in deck
    assert "optran 1 1 1 2u 1m 0" in regulation_dc.dc_deck(DECK, 1, 3.3, 1.2, -40.0, STATE, "2u")


def write_raw(path, names, rows):
    """An ngspice ASCII raw file with a time vector and the given vectors."""
    header = ["Title: test", "Plotname: linearized", "Flags: real", f"No. Variables: {len(names) + 1}",
              f"No. Points: {len(rows)}", "Variables:", "\t0\ttime\ttime"]
    header += [f"\t{index + 1}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
               for index, name in enumerate(names)]
    values = ["Values:"]
    for point, row in enumerate(rows):
        values += [f" {point}\t{point * 1e-7:g}"] + [f"\t{value:g}" for value in row]
    path.write_text("\n".join(header + values) + "\n")
    return path


def test_end_state_reads_each_node_at_the_last_point(tmp_path):
    raw = write_raw(tmp_path / "state.raw", ["v(vout)", "v(xdut.fb)", "i(vin)", "v(n.xdut.xm1.nsg13#bi)"],
                    [[1.0, 0.7, 1e-3, 0.1], [1.2013, 0.6, 2e-3, 0.2]])
    assert regulation_dc.end_state(raw) == {"vout": 1.2013, "xdut.fb": 0.6}


def test_end_state_fails_on_a_missing_garbled_or_empty_file(tmp_path):
    with pytest.raises(ValueError):
        regulation_dc.end_state(tmp_path / "absent.raw")
    raw = write_raw(tmp_path / "state.raw", ["v(vout)"], [[1.0], [1.2]])
    raw.write_text(raw.read_text().replace("\t1.2\n", "\t1.2x\n"))
    with pytest.raises(ValueError):
        regulation_dc.end_state(raw)
    internal = write_raw(tmp_path / "internal.raw", ["i(vin)", "v(n.xdut.xm1.nsg13#bi)"], [[1.0, 0.1]])
    with pytest.raises(ValueError):
        regulation_dc.end_state(internal)


def test_dc_deck_fails_without_the_end_state():
    partial = dict(STATE)
    del partial["xdut.tn"]
    with pytest.raises(ValueError):
        regulation_dc.dc_deck(DECK, 1, 3.3, 1.2, 27.0, partial)


def test_dc_deck_fails_without_the_three_logic_instances():
    with pytest.raises(ValueError):
        regulation_dc.dc_deck(DECK.replace("AOUT [EN_A_D CAL_D] [EN_A_B CAL_B] cal_dac\n", ""), 1, 3.3, 1.2, 27.0, STATE)


@pytest.mark.parametrize("drop", ["VBT3 b_t3 0 0\n", "VEXTRA profile light_level 0\n", ".temp 27\n", ".control\n",
                                  "VAON aon 0 pwl(0 0 3u {vdd_aon})\n",
                                  ".subckt cal_logic"])
def test_dc_deck_fails_on_a_missing_line(drop):
    with pytest.raises(ValueError):
        regulation_dc.dc_deck(DECK.replace(drop, ""), 1, 3.3, 1.2, 27.0, STATE)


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


def test_figures_leave_out_a_record_without_its_reading():
    own = regulation_dc.readings(log([1.197, 1.205, 1.210, 1.180]))
    hot = regulation_dc.readings(log([1.2, 1.209, 1.2, 1.2]))
    result = regulation_dc.figures({27.0: own, 125.0: hot}, 27.0)
    assert "cold_mv" not in result and result["hot_mv"] == pytest.approx(9.0)
    with pytest.raises(KeyError):
        regulation_dc.figures({-40.0: own, 125.0: own}, 27.0)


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


def test_dc_reading_fails_when_every_step_runs_too_long(tmp_path, monkeypatch):
    def too_long(command, **options):
        raise regulation_dc.subprocess.TimeoutExpired(command, options["timeout"])

    monkeypatch.setattr(regulation_dc.subprocess, "run", too_long)
    with pytest.raises(RuntimeError, match="ran past"):
        regulation_dc.dc_reading(tmp_path, DECK, 1, 3.3, 1.2, 27.0, STATE, ("5u", "2u"))
    assert sorted(path.name for path in tmp_path.iterdir()) == ["dc_27_2u.sp", "dc_27_5u.sp"]


def test_unknown_argument_fails():
    with pytest.raises(ValueError, match="--temperatures"):
        regulation_dc.main(["regulation_dc.py", "--temperature"])


def test_readings_fail_on_an_output_far_from_regulation():
    with pytest.raises(ValueError, match="not a regulated output"):
        regulation_dc.readings(log([1.2, 1.2, 0.434, 1.2]))
    with pytest.raises(ValueError, match="not a regulated output"):
        regulation_dc.readings(log([1.2, 1.31, 1.2, 1.2]))
    found = regulation_dc.readings(log([1.29, 1.2, 1.2, 1.11]))
    assert found[("code", "heavy")] == 1.29 and found[("mid", "heavy")] == 1.11
