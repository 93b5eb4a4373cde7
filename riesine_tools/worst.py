# ==============================================================================
# worst.py  Worst of a bench's readings, printed as a figure
# ==============================================================================
"""Usage: python3 -m riesine_tools.worst (--magnitude | --largest) NAME [NAME ...]

Reads NAME.txt from $SIGNOFF_DIR (else the current folder), a list of numbers
that a bench wrote, and prints `NAME = value`: the reading of largest
magnitude with its sign (--magnitude) or the largest reading (--largest).
"""

import math
import os
import sys


class ReadingError(ValueError):
    """The readings cannot give a worst."""


def read_numbers(path):
    with open(path) as handle:
        fields = handle.read().replace('"', " ").split()
    if not fields:
        raise ReadingError(f"{path} holds no reading")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise ReadingError(f"{path} holds a field that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise ReadingError(f"{path} holds a non-finite reading")
    return values


def worst_magnitude(values):
    """The reading farthest from zero, sign kept."""
    if not values:
        raise ReadingError("no reading")
    return max(values, key=abs)


def worst_largest(values):
    """The largest reading."""
    if not values:
        raise ReadingError("no reading")
    return max(values)


def main(argv):
    if len(argv) < 3 or argv[1] not in ("--magnitude", "--largest"):
        sys.stderr.write(__doc__)
        return 2
    pick = worst_magnitude if argv[1] == "--magnitude" else worst_largest
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = [(name, pick(read_numbers(os.path.join(folder, name + ".txt"))))
                   for name in argv[2:]]
    except (OSError, ReadingError) as error:
        sys.stderr.write(f"worst: {error}\n")
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
