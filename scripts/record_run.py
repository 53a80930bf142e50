"""Runs one `signoff sim` and records its figures in a Markdown file of doc/.

    python3 scripts/record_run.py doc/NAME.md "Title" "what the run shows" -- signoff sim CONFIG BENCH ...

The file holds the command, each run's figures as printed, and any error text. A run that prints no
figure, or a command that fails, is recorded and makes the script exit non-zero."""

import re
import subprocess
import sys
from pathlib import Path


def runs(log, bench):
    """(point, figures or error text) for each run line that signoff printed for the bench."""
    found = []
    for line in log.splitlines():
        match = re.match(rf"{re.escape(bench)} (\S+(?: \S+=\S+)*): (.*)$", line)
        if match:
            found.append((match.group(1), match.group(2)))
    return found


def failed(text):
    return not re.match(r"^\w+=[-+0-9.eE]+(?:\.\.[-+0-9.eE]+)?(?:, \w+=[-+0-9.eE]+(?:\.\.[-+0-9.eE]+)?)*$", text)


def main(argv):
    if "--" not in argv or argv.index("--") != 4:
        raise SystemExit(__doc__)
    out, title, about = argv[1:4]
    command = argv[5:]
    bench = command[3]
    done = subprocess.run(command, capture_output=True, text=True)
    log = done.stdout + done.stderr
    results = runs(log, bench)
    lines = [f"# {title}", "", about, "", f"Written by scripts/record_run.py from `{' '.join(command)}`,",
             "with schematic or extracted cells as that configuration lists them.", "",
             "| Point | Figures |", "|---|---|"]
    lines += [f"| {point} | {text} |" for point, text in results]
    bad = [point for point, text in results if failed(text)]
    if not results:
        lines += ["", "The run printed no figure:", "", "```", log.strip()[-2000:], "```"]
    elif bad:
        lines += ["", f"Runs without figures: {', '.join(bad)}."]
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"{out}: {len(results)} runs, {len(bad)} without figures")
    return 0 if results and not bad and done.returncode == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
