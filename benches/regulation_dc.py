"""Output error at DC with the trim code that the regulation deck's calibration found.

The deck runs from enable to DONE and prints trim_code, supply_v and rail_v. This script runs the same
netlist (run.sp, same seed, so the same mismatch sample) again in ngspice, once for each temperature,
with a control section of its own: the hand-over resistors give every control line to its bench
source, the supplies are held at their settled levels, and one DC sweep of a selector reads VOUT for
the code found and for TRIM at 10000, each at 0.1 and 20 mA. The sweep starts at 0.1 mA from a node set
near the settled state, goes to 20 mA and back before the first reading, and ramps the load between
readings in 20 steps, so that each operating point starts from its neighbour. A jump from 0.1 to 20 mA
ended on a false solution at 0.67 V, and in one mismatch sample the first point, at either load, on one
near 0.44 V, which the way through full load leaves. One analysis a run, because d_cosim's Icarus runs
only once in a process.

| figure | TRIM | temperature |
|---|---|---|
| error_mv | code found | the run's |
| pretrim_mv | 10000 | the run's |
| cold_mv | code found | -40 C |
| hot_mv | code found | 125 C |

Each figure is the larger of |VOUT - 1.2 V| at the two loads, in mV."""

import os
import re
import subprocess
import sys
from pathlib import Path

TARGET_V = 1.2
MID_SCALE = 16
LINES = ("hena", "hcal", "hfast", "hbleed", "hcrst", "ht0", "ht1", "ht2", "ht3", "ht4")
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
# selector at 1, 2, 3 and 4: the code found at 20 and 0.1 mA, then TRIM 10000 at 0.1 and 20 mA
SELECTIONS = (("code", "heavy"), ("code", "light"), ("mid", "light"), ("mid", "heavy"))
STEPS = 20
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


def dc_deck(run_deck, code, supply, rail, temp):
    """run.sp at one temperature, its trim and load sources driven by the selector, and a DC sweep."""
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
        deck, count = re.subn(
            rf"^VBT{bit} b_t{bit} 0 0$",
            f"BBT{bit} b_t{bit} 0 v = v(select) < 2.5 ? {found[bit]} : {mid[bit]}",
            deck, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"the deck has no bench source VBT{bit}")
    deck, count = re.subn(r"^VEXTRA profile light_level 0$",
                          "BEXTRA profile light_level v = 19.9m * (max(0, min(v(select), 2 - v(select))) + max(0, v(select) - 3))",
                          deck, flags=re.MULTILINE)
    if count != 1:
        raise ValueError("the deck has no load source VEXTRA")
    for name, line in SUPPLIES.items():
        deck, count = re.subn(rf"^{name} .*$", f"{name} " + line.format(supply=supply, rail=rail), deck,
                              flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"the deck has no single source {name}")
    lines = ["VSELECT select 0 0", f".nodeset v(vout)={TARGET_V} v(xdut.fb)=0.6 v(xdut.vfilt)={TARGET_V} v(xdut.ss)={supply}",
             ".control", "set num_threads=1", "optran 1 1 1 5u 1m 0"]
    lines += [f"alter r.x{line}.rlogic = 1e12" for line in LINES]
    lines += [f"alter r.x{line}.rbench = 1k" for line in LINES]
    lines += [f"alter vbena dc = {rail}", f"dc vselect 0 {len(SELECTIONS)} {1 / STEPS:g}", "let out_v = v(vout)"]
    for index in range(len(SELECTIONS)):
        lines += [f"let step_v = out_v[{(index + 1) * STEPS}]", f"echo \"select{index}_v = $&step_v\""]
    lines += [".endc", ".end"]
    return deck + "\n".join(lines) + "\n"


def readings(dc_log):
    """VOUT at each selector step from one DC run's log; an error line or a missing step fails."""
    trouble = [line for line in dc_log.splitlines() if "Error" in line or "mismatched XSPICE" in line]
    if trouble:
        raise ValueError(f"the DC run reported: {trouble[0]}")
    return {selection: printed(dc_log, f"select{index}_v") for index, selection in enumerate(SELECTIONS)}


def error_mv(found, trim):
    """Larger of |VOUT - 1.2 V| at the two loads for one trim setting, in mV."""
    return max(abs(found[(trim, "light")] - TARGET_V), abs(found[(trim, "heavy")] - TARGET_V)) * 1e3


def figures(by_temp, run_temp):
    """The printed figures from the readings at each temperature."""
    own = by_temp[run_temp]
    return {
        "light_mv": (own[("code", "light")] - TARGET_V) * 1e3,
        "heavy_mv": (own[("code", "heavy")] - TARGET_V) * 1e3,
        "error_mv": error_mv(own, "code"),
        "pretrim_mv": error_mv(own, "mid"),
        "cold_mv": error_mv(by_temp[-40.0], "code"),
        "hot_mv": error_mv(by_temp[125.0], "code"),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run_log = (folder / "run.log").read_text(errors="replace")
    code = printed(run_log, "trim_code")
    supply = printed(run_log, "supply_v")
    rail = printed(run_log, "rail_v")
    run_deck = (folder / "run.sp").read_text()
    temp_line = re.search(rf"^\.temp {NUMBER}\s*$", run_deck, re.MULTILINE)
    if not temp_line:
        raise ValueError("run.sp has no .temp line")
    run_temp = float(temp_line.group(1))
    by_temp = {}
    for temp in dict.fromkeys([run_temp, -40.0, 125.0]):
        name = f"dc_{temp:g}"
        (folder / f"{name}.sp").write_text(dc_deck(run_deck, code, supply, rail, temp))
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=1200)
        (folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise RuntimeError(f"ngspice exited with {done.returncode}; see {folder / name}.log")
        by_temp[temp] = readings(done.stdout + done.stderr)
    for name, value in figures(by_temp, run_temp).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
