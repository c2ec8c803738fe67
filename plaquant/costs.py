# ------------------------------------------------------------------
# costs.py   per-bench CI cost table from signoff's run folders
# ------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

# Each bench's own count, printed as a figure in every run folder.
COUNT = {
    "encoder": "cycles", "encoder_done": "cycles", "encoder_alone": "cycles", "clkgen": "cycles",
    "out_latch": "cycles", "noise": "points", "logic": "searches", "mims": "sizes", "flow": "runs",
}
DEFAULT_COUNT = "conversions"

# A command bench prints its user and system CPU time, children included. ngspice 45 prints no CPU time,
# so a deck ends with `rusage all` and its run is costed at ngspice's own elapsed time (one thread a run).
CPU = re.compile(r"(?m)^cpu_s = (\S+)\s*$")
ELAPSED = re.compile(r"(?m)^Total elapsed time \(seconds\) = (\S+)\s*$")


def cpu_seconds():
    """User and system CPU seconds of this process and its finished children (libngspice runs inside it):
    what a command bench prints as cpu_s."""
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


class CostError(RuntimeError):
    """A run folder without its count or its CPU line, or no run folder at all."""


def count_name(bench):
    return COUNT.get(bench, DEFAULT_COUNT)


def read_run(folder, bench):
    """(count, CPU seconds, 'cpu' or 'elapsed') of one run folder."""
    folder = Path(folder)
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).exists()]
    if len(logs) != 1:
        raise CostError(f"{folder}: {len(logs)} of command.log and run.log, not one")
    text = logs[0].read_text(errors="replace")
    post = folder / "post.log"     # a deck's post script prints its figures there
    counted = text + (post.read_text(errors="replace") if logs[0].name == "run.log" and post.exists() else "")
    name = count_name(bench)
    counts = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\d+)\s*$", counted)
    if len(counts) != 1:
        raise CostError(f"{folder}: {len(counts)} lines '{name} = N', not one")
    if logs[0].name == "command.log":
        found, kind = CPU.findall(text), "cpu"
    else:
        found, kind = ELAPSED.findall(text), "elapsed"
    if len(found) != 1:
        raise CostError(f"{folder}: {len(found)} {'cpu_s' if kind == 'cpu' else 'ngspice elapsed-time'} lines, not one")
    try:
        seconds = float(found[0])
    except ValueError:
        seconds = math.nan
    if not (math.isfinite(seconds) and seconds >= 0):
        raise CostError(f"{folder}: CPU time {found[0]!r}")
    return int(counts[0]), seconds, kind


def run_folders(root):
    """{(part, bench): [run folders]} under one configuration's signoff folder: the rows' runs (part 'spec'),
    each fault's runs (its name) and the faults' clean reruns ('clean')."""
    root = Path(root)
    found = {}
    for spec in sorted(root.rglob("spec")):
        if not spec.is_dir():
            continue
        relative = spec.relative_to(root).parts
        if relative == ("spec",):
            part = "spec"
        elif len(relative) == 4 and relative[0] == "faults" and relative[2] == "run":
            part = "clean" if relative[1] == "clean-spec" else relative[1]
        else:
            continue
        for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
            runs = sorted(p for p in bench.iterdir() if p.is_dir())
            if runs:
                found.setdefault((part, bench.name), []).extend(runs)
    return found


def table(roots):
    """The lines of the table and the total CPU-minutes of every run folder under `roots`."""
    rows, total = [], 0.0
    for root in roots:
        folders = run_folders(root)
        if not folders:
            raise CostError(f"{root}: no run folder under spec/ or faults/")
        for (part, bench), runs in sorted(folders.items(), key=lambda item: (item[0][0] != "spec", item[0])):
            read = [read_run(run, bench) for run in runs]
            counts = [c for c, _, _ in read]
            seconds = sum(s for _, s, _ in read)
            kinds = {k for _, _, k in read}
            total += seconds / 60
            spread = f"{min(counts)}" if min(counts) == max(counts) else f"{min(counts)}-{max(counts)}"
            where = Path(root).name + ("" if part == "spec" else f", fault {part}" if part != "clean" else ", faults' clean runs")
            rows.append(f"{bench:<15} {where:<40} {len(runs):>5} {count_name(bench):>12} {spread:>9} {sum(counts):>8} "
                        f"{seconds / 60:>8.1f}{'' if kinds == {'cpu'} else ' *'}")
    head = [f"{'bench':<15} {'configuration':<40} {'runs':>5} {'count':>12} {'a run':>9} {'in all':>8} {'CPU-min':>8}"]
    foot = [f"{'all run folders':<15} {'':<40} {'':>5} {'':>12} {'':>9} {'':>8} {total:>8.1f}",
            "* a deck's run is costed at ngspice's own elapsed time (one thread a run; ngspice 45 prints no CPU time)"]
    return head + rows + foot, total


def main(argv):
    total_file = None
    if len(argv) >= 2 and argv[0] == "--total":
        total_file, argv = Path(argv[1]), argv[2:]
    if not argv:
        print("costs: give the signoff folders of the configurations (build/signoff/NAME)", file=sys.stderr)
        return 2
    try:
        lines, total = table(argv)
    except (OSError, CostError) as error:
        print(f"costs: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if total_file:
        total_file.write_text(f"{total:.1f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
