"""Each block's shortest bench at the two corner crossings, recorded in doc/crossings.md."""

import pathlib
import re
import subprocess
import sys
import tomllib

CONFIG = "signoff/runs/wadlo.toml"
CORNERS = ["slow_cold_3v6", "fast_hot_2v0"]
BENCHES = [
    "trim_step", "comparator", "a2_drive", "shifters",
    "a2_block", "rcfilt_block", "lsup_block", "lsdn_block", "a1_block", "trimdac_block",
    "stability",
]
OUT = pathlib.Path("build/crossings")
DOC = pathlib.Path("doc/crossings.md")


def simulate(bench, corner):
    """One signoff sim call; returns its figure lines, row lines and error text."""
    out = OUT / f"{bench}-{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", "2"]
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr

    figures, errors = [], []
    for line in log.splitlines():
        match = re.match(rf"{bench} ({corner}(?: \S+=\S+)*): (.*)$", line)
        if not match:
            continue
        try:
            values = [figure(part) for part in match.group(2).split(", ")]
        except ValueError:
            errors.append(match.group(2))
            continue
        figures.append((match.group(1), values))

    rows = {}
    for line in log.splitlines():
        match = re.match(r"row (\S+), ([^:]+): (.*)$", line)
        if match:
            where = re.search(r"\) at ([^;]+)", match.group(3))
            rows[match.group(1)] = (match.group(2), where.group(1) if where else "", match.group(3))

    # signoff sim exits 1 on a missed row too, which is recorded and not a failure.
    missed = any(status.startswith("missed") for status, _, _ in rows.values())
    if result.returncode != 0 and not errors and not missed:
        errors.append(log.strip().splitlines()[-1] if log.strip() else f"exit {result.returncode}")
    return figures, rows, errors, netlist(out, bench)


def figure(text):
    """One 'name=value' of signoff's summary; a value printed more than once shows as 'least..greatest'."""
    name, value = text.split("=", 1)
    return name, " to ".join(f"{float(number):.4g}" for number in value.split(".."))


def short(text):
    """signoff's message without its pointer to the run log, which stays under build."""
    return re.sub(r"; see \S+$", "", text)


def netlist(out, bench):
    """Extracted and schematic cells of a bench, from the cells deck that signoff wrote."""
    extracted, schematic = set(), set()
    for deck in (out / "spec" / bench).glob("*/cells.spice"):
        for line in deck.read_text().splitlines():
            match = re.match(r"\* (wadlo_\w+)(, extracted)?", line)
            if match:
                (extracted if match.group(2) else schematic).add(match.group(1))
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(sorted(extracted)))
    if schematic:
        parts.append("schematic " + ", ".join(sorted(schematic)))
    return "; ".join(parts) or "no cell deck written"


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (f" {row['unit']}" if "unit" in row else "")


def main():
    config = tomllib.loads(pathlib.Path(CONFIG).read_text())
    specs = config.get("spec", [])
    benches = [name for name in BENCHES if pathlib.Path(f"benches/{name}.sp").exists()]
    revision = subprocess.run(["git", "describe", "--always", "--dirty"],
                              capture_output=True, text=True).stdout.strip() or "unknown"
    revision = revision.replace("-dirty", " with uncommitted changes")

    table, misses, failures, netlists = [], [], [], {}

    def record(bench, corner):
        figures, rows, errors, cells = simulate(bench, corner)
        netlists[bench] = cells
        before = len(misses) + len(failures)
        for error in errors:
            failures.append(f"{bench} at {corner}: {short(error)}")
            table.append([bench, corner, "", "run failed", "", "", "", "failed"])
        if not figures and not errors:
            failures.append(f"{bench} at {corner}: no figure printed")
            table.append([bench, corner, "", "no figure", "", "", "", "failed"])
        for name, (status, _, detail) in rows.items():
            if status.startswith("not measured") and not errors:
                failures.append(f"{bench} at {corner}, row {name}: {short(detail)}")

        for where, values in figures:
            point = where[len(corner):].strip()
            for name, value in values:
                judged = [row for row in specs if row["figure"] == f"{bench}.{name}"
                          and rows.get(row["name"], ("", "", ""))[1] == where]
                if not judged:
                    table.append([bench, corner, point, name, value, "", "", ""])
                for row in judged:
                    status = rows[row["name"]][0]
                    table.append([bench, corner, point, name, value, row["name"], bound(row), status])
                    if status.startswith("missed"):
                        misses.append(f"{bench} at {corner} {point}".strip()
                                      + f": {name} = {value}, row {row['name']} {bound(row)}")
        return len(misses) + len(failures) > before

    for bench in benches:
        troubled = False
        for corner in CORNERS:
            print(f"{bench} at {corner}", flush=True)
            troubled |= record(bench, corner)
        # typical as well, to tell a failure of the crossing from one of the bench
        if troubled:
            print(f"{bench} at typ", flush=True)
            record(bench, "typ")

    text = [
        "# Corner crossings",
        "",
        "The sign-off corners pair slow transistors with the low supply and cold, and fast transistors "
        "with the high supply and hot. The specification's ranges also allow the crossings, where the "
        "supply and the passives sit at the opposite end to the transistors. Each block's shortest bench "
        "is run once at both. The bias, soft start, divider and pass device have no bench of their own, "
        "so the whole-circuit stability bench stands for them at 0.1 and 20 mA.",
        "",
        "| Corner | Process | VIN | Temperature | res, cap, hbt | VDD_AON |",
        "|---|---|---|---|---|---|",
    ]
    for corner in config["corner"]:
        if corner["name"] in CORNERS:
            text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C "
                        f"| {corner.get('res', 'typ')} | {corner['params']['vdd_aon']} V |")
    text += [
        "",
        f"The figures below come from one crossings run (`make crossings`) at revision {revision}, which "
        "calls `signoff sim` on each bench at each crossing, and at typ as well where a crossing "
        "missed or failed. Drawn blocks are simulated from their "
        "extracted layout (Magic, capacitance only) and the rest from the schematic, as listed for each "
        "bench. Row is the sign-off row that the figure would be judged against, and Status is signoff's "
        "verdict at that point. The output level rows are this run's own, the start-up band of 1 % "
        "held at the stability points, because a phase margin taken where the loop has run out of "
        "drive says nothing. These runs are outside CI and gate nothing.",
        "",
        "| Bench | Corner | Point | Figure | Value | Row | Bound | Status |",
        "|---|---|---|---|---|---|---|---|",
        *["| " + " | ".join(cells) + " |" for cells in table],
        "",
        "| Bench | Netlist |",
        "|---|---|",
        *[f"| {bench} | {cells} |" for bench, cells in netlists.items()],
        "",
        "## Misses and failures",
        "",
    ]
    if not misses and not failures:
        text.append("Every run finished and every row was met.")
    text += [f"- Missed: {miss}." for miss in misses]
    text += [f"- Failed: {failure}" for failure in failures]
    DOC.write_text("\n".join(text) + "\n")

    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
