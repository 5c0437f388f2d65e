"""CPU seconds of every bench run that a signoff run left, read from the
run logs: a command bench's cpu figures as it printed them, and for a deck
bench the sum of ngspice's analysis times.

    python3 -m mekref.cpu_report build/signoff/mekref
"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w*cpu_s) = (\S+)\s*$", re.M)
LOGIC = re.compile(r"^cpu seconds, [^:\n]*: (\S+)\s*$", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)


def figures(folder):
    """(what, seconds) pairs for one run folder, or a reason where none was printed."""
    found = []
    command = folder / "command.log"
    if command.is_file():
        text = command.read_text(errors="replace")
        found += [(name, float(value)) for name, value in FIGURE.findall(text)]
        found += [("cpu_s", float(value)) for value in LOGIC.findall(text)]
    deck = folder / "run.log"
    if deck.is_file():
        times = [float(value) for value in ANALYSIS.findall(deck.read_text(errors="replace"))]
        if times:
            found.append(("ngspice analysis", sum(times)))
    return found


def report(root):
    root = Path(root)
    folders = sorted({log.parent for pattern in ("command.log", "run.log")
                      for log in root.rglob(pattern)})
    if not folders:
        print(f"cpu by bench run: no run logs under {root}")
        return 1
    print(f"cpu seconds by bench run, from the run logs under {root}")
    for folder in folders:
        where = folder.relative_to(root)
        found = figures(folder)
        if not found:
            print(f"  {where}: no cpu figure in its log")
            continue
        for name, seconds in found:
            print(f"  {where}: {name} {seconds:.0f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m mekref.cpu_report FOLDER")
    sys.exit(report(sys.argv[1]))
