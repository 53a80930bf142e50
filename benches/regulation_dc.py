"""Output error at DC with the trim code that the regulation deck's calibration found.

The deck runs from enable to DONE, prints trim_code, supply_v and rail_v, and writes every node from
147 us on to state.raw. This script runs the same netlist (run.sp, same seed, so the same mismatch sample) again in
ngspice, once for each temperature, with a control section of its own: the hand-over resistors give
every control line to its bench source, the supplies are held at their settled levels, and two DC sweeps
of a load selector, one with the code found and one with TRIM at 10000, read VOUT at 20 mA and back at
0.1 mA. Each sweep starts at 0.1 mA from a node set of every node's last transient level and ramps the load
in 20 steps, so that each operating point starts from its neighbour. A jump from 0.1 to 20 mA ended on a
false solution at 0.67 V; with a node set of VOUT, FB, VFILT and SS alone some mismatch samples stopped
on one near 0.44 V at every load, and with ten of the loop's nodes two in six samples found no operating
point at all. A change of code inside one sweep stopped it with 'timestep too small' in one sample.
Where Newton fails at a point, ngspice takes the end of its transient fallback as that point's
solution, which need not be an operating point (0.45 V at 0.1 mA in one sample), so a reading more
than 100 mV from 1.2 V counts as no reading. The logic's bridges and state machine are taken out and
its output cells' inputs held low, because with them in some samples stopped on 'too many
analog/event-driven solution alternations'; the cells stay, so the devices are the same. The first operating point's transient
fallback tries three steps in turn at the run's temperature, each run stopped after four minutes. A
temperature other than the run's is read only with --temperatures (the trim-temperature record, outside
CI), tries the first step only and gives only the records cold_mv and hot_mv; where it has no reading,
the log says so and the record is left out.

| figure | TRIM | temperature |
|---|---|---|
| error_mv | code found | the run's |
| pretrim_mv | 10000 | the run's |
| cold_mv | code found | -40 C, with --temperatures |
| hot_mv | code found | 125 C, with --temperatures |

Each figure is the larger of |VOUT - 1.2 V| at the two loads, in mV."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from rawfile import read_raw  # noqa: E402

TARGET_V = 1.2
MID_SCALE = 16
LINES = ("hena", "hcal", "hfast", "hbleed", "hcrst", "ht0", "ht1", "ht2", "ht3", "ht4")
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
# the readings, in the order their select lines are printed
SELECTIONS = (("code", "heavy"), ("code", "light"), ("mid", "light"), ("mid", "heavy"))
STEPS = 20
# a reading further than this from 1.2 V is a transient fallback's end, not a regulated output
BAND_MV = 100
# transient fallback steps of the first operating point, tried in turn: in one mismatch sample 5 us
# stopped with 'timestep too small'
FALLBACK_STEPS = ("5u", "2u", "1u")
# one DC run reads in 20 to 70 s; one that runs on past this has lost its way (a run of nearly
# ten minutes read a false solution)
DC_SECONDS = 240
# the output cells' inputs, behind the logic's output bridge
BRIDGED = ("EN_A", "CAL", "FAST", "BLEED", "CRST", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "DONE")
# the loop's nodes, which the node set must hold
STATE_NODES = ("vout", "ga", "xdut.fb", "xdut.ss", "xdut.vfilt", "xdut.tn", "xdut.tp", "xdut.xa1.drive",
               "xdut.xa1.hold", "xdut.xa1.tail")
SUPPLIES = {"VIN": "vin 0 {supply}", "VAON": "aon 0 {rail}", "VREFS": "vref_source 0 0.6", "IBS": "0 ibias 1u"}


def printed(text, name):
    """The value of the last 'name = number' line in an ngspice log."""
    found = re.findall(rf"^{name} = {NUMBER}\s*$", text, re.MULTILINE)
    if not found:
        raise ValueError(f"no line '{name} = number' in the log")
    return float(found[-1])


def bit_levels(code, rail):
    """TRIM0 to TRIM4 levels for a 5-bit code, TRIM0 first."""
    if not 0 <= code < 32 or code != int(code):
        raise ValueError(f"trim code {code} is not a 5-bit code")
    return [rail * ((int(code) >> bit) & 1) for bit in range(5)]


def dc_deck(run_deck, code, supply, rail, temp, state, step="5u"):
    """run.sp at one temperature, its trim and load sources driven by the selector, and a DC sweep.

    state holds the transient's last node voltages, the DC run's node set."""
    deck = run_deck
    start = deck.find(".control")
    if start < 0 or deck.find(".endc", start) < 0:
        raise ValueError("the deck has no control section")
    deck = deck[:start]
    deck, count = re.subn(r"^\.temp .*$", f".temp {temp}", deck, flags=re.MULTILINE)
    if count != 1:
        raise ValueError("the deck has no single .temp line")
    found, mid = bit_levels(code, rail), bit_levels(MID_SCALE, rail)
    for bit in range(5):
        deck, count = re.subn(rf"^VBT{bit} b_t{bit} 0 0$", f"VBT{bit} b_t{bit} 0 {found[bit]}", deck, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"the deck has no bench source VBT{bit}")
    deck, count = re.subn(r"^VEXTRA profile light_level 0$",
                          "BEXTRA profile light_level v = 19.9m * max(0, min(v(select), 2 - v(select)))",
                          deck, flags=re.MULTILINE)
    if count != 1:
        raise ValueError("the deck has no load source VEXTRA")
    # The logic's bridges and state machine leave, and resistors hold its output cells' inputs low, so
    # the event-driven side cannot alternate with the analog one. The cells stay, so the devices, and
    # with them the mismatch sample, are the same.
    body = re.search(r"^\.subckt cal_logic .*?^\.ends", deck, flags=re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError("the deck has no cal_logic subcircuit")
    logic, count = re.subn(r"^A(?:IN|CAL|OUT) .*(?:\n\+.*)*\n", "", body.group(0), flags=re.MULTILINE)
    if count != 3:
        raise ValueError("cal_logic has not the three event-driven instances")
    holds = "".join(f"RHOLD{index} {node}_B VSS 1k\n" for index, node in enumerate(BRIDGED))
    logic = logic[:-len(".ends")] + holds + ".ends"
    deck = deck[:body.start()] + logic + deck[body.end():]
    for name, line in SUPPLIES.items():
        deck, count = re.subn(rf"^{name} .*$", f"{name} " + line.format(supply=supply, rail=rail), deck,
                              flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"the deck has no single source {name}")
    missing = [node for node in STATE_NODES if node not in state]
    if missing:
        raise ValueError(f"no end state for {', '.join(missing)}")
    settings = [f"v({node})={value:.6g}" for node, value in sorted(state.items())]
    lines = ["VSELECT select 0 0"]
    lines += [".nodeset " + " ".join(settings[start:start + 8]) for start in range(0, len(settings), 8)]
    lines += [".control", "set num_threads=1", f"optran 1 1 1 {step} 1m 0"]
    lines += [f"alter r.x{line}.rlogic = 1e12" for line in LINES]
    lines += [f"alter r.x{line}.rbench = 1k" for line in LINES]
    lines += [f"alter vbena dc = {rail}"]
    # one sweep for each trim setting, 0.1 mA to 20 mA and back: heavy at its 20th step, light at its 40th
    for trim, levels in (("code", found), ("mid", mid)):
        lines += [f"alter vbt{bit} dc = {levels[bit]}" for bit in range(5)]
        lines += [f"dc vselect 0 2 {1 / STEPS:g}"]
        for load, point in (("heavy", STEPS), ("light", 2 * STEPS)):
            index = SELECTIONS.index((trim, load))
            lines += [f"let step_v = v(vout)[{point}]", f"echo \"select{index}_v = $&step_v\""]
    lines += [".endc", ".end"]
    return deck + "\n".join(lines) + "\n"


def end_state(path):
    """Every node's last voltage in the regulation deck's state.raw; a device's internal node (its name
    holds '#') is left out, since a node set cannot name it."""
    vectors = read_raw(path)
    state = {}
    for name, values in vectors.items():
        node = re.fullmatch(r"v\((.+)\)", name)
        if node and "#" not in name:
            state[node.group(1)] = float(values[-1])
    if not state:
        raise ValueError(f"{path} holds no node voltage")
    return state


def readings(dc_log):
    """VOUT at each selector step from one DC run's log; an error line, a missing step or a reading far
    from 1.2 V fails."""
    trouble = [line for line in dc_log.splitlines() if "Error" in line or "mismatched XSPICE" in line]
    if trouble:
        raise ValueError(f"the DC run reported: {trouble[0]}")
    found = {}
    for index, selection in enumerate(SELECTIONS):
        value = printed(dc_log, f"select{index}_v")
        if abs(value - TARGET_V) * 1e3 > BAND_MV:
            raise ValueError(f"{' '.join(selection)}: {value:.4f} V, not a regulated output")
        found[selection] = value
    return found


def error_mv(found, trim):
    """Larger of |VOUT - 1.2 V| at the two loads for one trim setting, in mV."""
    return max(abs(found[(trim, "light")] - TARGET_V), abs(found[(trim, "heavy")] - TARGET_V)) * 1e3


def figures(by_temp, run_temp):
    """The printed figures from the readings at each temperature; a record whose temperature has no
    reading is left out."""
    own = by_temp[run_temp]
    result = {
        "light_mv": (own[("code", "light")] - TARGET_V) * 1e3,
        "heavy_mv": (own[("code", "heavy")] - TARGET_V) * 1e3,
        "error_mv": error_mv(own, "code"),
        "pretrim_mv": error_mv(own, "mid"),
    }
    for name, temp in (("cold_mv", -40.0), ("hot_mv", 125.0)):
        if temp in by_temp:
            result[name] = error_mv(by_temp[temp], "code")
    return result


def dc_reading(folder, run_deck, code, supply, rail, temp, state, steps=FALLBACK_STEPS):
    """The four readings at one temperature, trying each fallback step until one run reads them."""
    problem = ""
    for step in steps:
        name = f"dc_{temp:g}_{step}"
        (folder / f"{name}.sp").write_text(dc_deck(run_deck, code, supply, rail, temp, state, step))
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=DC_SECONDS)
        except subprocess.TimeoutExpired:
            problem = f"ngspice ran past {DC_SECONDS} s; see {folder / name}.sp"
            continue
        (folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            problem = f"ngspice exited with {done.returncode}; see {folder / name}.log"
            continue
        try:
            return readings(done.stdout + done.stderr)
        except ValueError as error:
            problem = f"{error}; see {folder / name}.log"
    raise RuntimeError(f"no DC reading at {temp:g} C at any fallback step: {problem}")


def main(argv=None):
    argv = sys.argv if argv is None else argv
    records = argv[1:] == ["--temperatures"]
    if argv[1:] and not records:
        raise ValueError(f"unknown arguments {argv[1:]}; the only one is --temperatures")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run_log = (folder / "run.log").read_text(errors="replace")
    code = printed(run_log, "trim_code")
    supply = printed(run_log, "supply_v")
    rail = printed(run_log, "rail_v")
    state = end_state(folder / "state.raw")
    run_deck = (folder / "run.sp").read_text()
    temp_line = re.search(rf"^\.temp {NUMBER}\s*$", run_deck, re.MULTILINE)
    if not temp_line:
        raise ValueError("run.sp has no .temp line")
    run_temp = float(temp_line.group(1))
    by_temp = {run_temp: dc_reading(folder, run_deck, code, supply, rail, run_temp, state)}
    # the other temperatures only give the records cold_mv and hot_mv, with --temperatures
    for temp in (-40.0, 125.0) if records else ():
        if temp not in by_temp:
            try:
                by_temp[temp] = dc_reading(folder, run_deck, code, supply, rail, temp, state, FALLBACK_STEPS[:1])
            except RuntimeError as error:
                print(f"record left out: {error}")
    for name, value in figures(by_temp, run_temp).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
