# ------------------------------------------------------------------
# spread.py   offset before trim: mean and sigma per comparator
# ------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

from .tester import TAPS

BUDGET_MV = 3.5          # offset sigma before trim, the comparator's budget
RUN = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>-?[\d.]+)_sample_(?P<sample>\d+)$")


class SpreadError(RuntimeError):
    """A trim run folder that can't be read."""


def offsets(folder):
    """{k: mV} of one trim run folder's offset_k_mv figures."""
    log = Path(folder) / "command.log"
    if not log.exists():
        raise SpreadError(f"{folder}: no command.log")
    found = {}
    for match in re.finditer(r"(?m)^offset_(\d+)_mv = (\S+)\s*$", log.read_text(errors="replace")):
        k, value = int(match[1]), float(match[2])
        if k in found or not math.isfinite(value):
            raise SpreadError(f"{folder}: offset_{k}_mv given twice or not a number")
        found[k] = value
    if sorted(found) != list(range(1, TAPS + 1)):
        raise SpreadError(f"{folder}: offsets of comparators {sorted(found)}, not 1..{TAPS}")
    return found


def statistics(runs):
    """{k: (mean, sigma)} in mV over runs [{k: mV}], sigma with n - 1."""
    if len(runs) < 2:
        raise SpreadError(f"{len(runs)} run(s): a sigma needs two at least")
    out = {}
    for k in range(1, TAPS + 1):
        values = [run[k] for run in runs]
        mean = sum(values) / len(values)
        out[k] = (mean, math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)))
    return out


def report(folder):
    """The table's lines for every condition under a trim bench's folder (spec/trim)."""
    groups = {}
    for run in sorted(p for p in Path(folder).iterdir() if p.is_dir()):
        match = RUN.match(run.name)
        if not match:
            raise SpreadError(f"{run}: not a run of the form CORNER_temp_T_sample_N")
        groups.setdefault((match["corner"], float(match["temp"])), []).append(offsets(run))
    if not groups:
        raise SpreadError(f"{folder}: no trim run")
    lines = [f"{'condition':<16} {'runs':>4}  " + " ".join(f"{k:>6}" for k in range(1, TAPS + 1))]
    over = []
    for (corner, temp), runs in sorted(groups.items()):
        stats = statistics(runs)
        name = f"{corner} {temp:g} C"
        lines.append(f"{name + ' mean':<16} {len(runs):>4}  " + " ".join(f"{stats[k][0]:>6.2f}" for k in stats))
        lines.append(f"{name + ' sigma':<16} {'':>4}  " + " ".join(f"{stats[k][1]:>6.2f}" for k in stats))
        over += [f"{k} ({name}, {stats[k][1]:.2f} mV)" for k in stats if stats[k][1] > BUDGET_MV]
    lines.append(f"sigma over the {BUDGET_MV} mV budget: " + (", ".join(over) if over else "none"))
    return lines


def main(argv):
    if len(argv) != 1:
        print("spread: give the trim bench's folder (build/signoff/plaquant/spec/trim)", file=sys.stderr)
        return 2
    try:
        print("\n".join(report(argv[0])))
    except (OSError, ValueError, SpreadError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
