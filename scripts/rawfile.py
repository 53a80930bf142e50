"""Reader for ngspice ASCII raw files (set filetype=ascii)."""

from pathlib import Path

import numpy as np


def read_raw(path):
    """Returns {vector name: array} of the first plot; raises ValueError on a missing or broken file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no raw file at {path}")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise ValueError(f"{path} is not an ASCII raw file") from error
    names, count, points, complex_values, i = [], None, None, False, 0
    while i < len(lines):
        line = lines[i]
        if line.startswith("Flags:"):
            complex_values = "complex" in line
        elif line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if count is None:
                raise ValueError("raw file names its variables before their count")
            for j in range(count):
                fields = lines[i + 1 + j].split() if i + 1 + j < len(lines) else []
                if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != j:
                    raise ValueError(f"garbled variable line {i + 2 + j}")
                names.append(fields[1].lower())
            i += count
        elif line.startswith("Values:"):
            break
        elif line.startswith("Binary:"):
            raise ValueError("binary raw file, expected ASCII")
        i += 1
    else:
        raise ValueError("raw file has no Values section")
    if not names or points is None:
        raise ValueError("raw file header is incomplete")
    numbers = []
    for line in lines[i + 1:]:
        fields = line.split()
        if not fields:
            continue
        text = fields[-1]
        try:
            if complex_values:
                real, imaginary = text.split(",")
                numbers.append(complex(float(real), float(imaginary)))
            else:
                numbers.append(float(text))
        except ValueError as error:
            raise ValueError(f"garbled value {text!r}") from error
    expected = points * len(names)
    if len(numbers) != expected:
        raise ValueError(f"raw file holds {len(numbers)} values, expected {expected}")
    data = np.array(numbers).reshape(points, len(names))
    return {name: data[:, k] for k, name in enumerate(names)}
