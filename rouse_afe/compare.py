# ------------------------------------------------------------------
# compare.py -- one figure from two bench runs, held to a tolerance
# ------------------------------------------------------------------

import re
import sys
from pathlib import Path


def figure(text, name):
    """The value printed as name=value on the first line of a bench run."""
    found = re.findall(rf"(?:^|[\s,:]){re.escape(name)}=([-+0-9.eE]+)(?=,|\s|$)", text)
    if len(found) != 1:
        raise ValueError(f"{name} is printed {len(found)} times, not once")
    return float(found[0])


def relative_change(reference, other):
    if reference == 0:
        raise ValueError("the reference value is zero")
    return abs(other - reference) / abs(reference)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m rouse_afe.compare NAME PERCENT REFERENCE OTHER", file=sys.stderr)
        return 2
    name, percent, first, second = argv
    try:
        reference = figure(Path(first).read_text(), name)
        other = figure(Path(second).read_text(), name)
        change = 100 * relative_change(reference, other)
    except (OSError, ValueError) as error:
        print(f"compare {name}: {error}", file=sys.stderr)
        return 1

    verdict = "within" if change <= float(percent) else "outside"
    print(f"{name}: {reference:.6g} and {other:.6g}, {change:.3g} % apart, {verdict} {percent} %")
    return 0 if verdict == "within" else 1


if __name__ == "__main__":
    sys.exit(main())
