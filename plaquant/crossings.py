# ------------------------------------------------------------------
# crossings.py   block benches at the crossings, and their table
# ------------------------------------------------------------------

import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/crossings.toml")
OUT = Path("build/crossings")
TABLE = Path("doc/crossings.md")
BLOCK_BENCHES = ["encoder", "out_latch", "clkgen", "trim"]
RAMP200_CORNER = "slow_hot"
DUTIES = ["0.45", "0.55"]

# result tables: the block each covers and the rows it shows, in order
GROUPS = [
    ("Encoder, replica-row generator, output latches and clock generator (encoder bench)",
     ["phi_or_margin", "or_settle_margin", "replica_lag", "encoder_code_errors", "encoder_done", "keeper_hold"]),
    ("Output latch and clock generator (out_latch and clkgen benches)",
     ["out_latch_clock_to_out", "out_latch_setup", "clk_cmp_skew", "clk_cmp_edge"]),
    ("Ladder and comparators (trim bench, two mismatch samples)", ["trim_residual", "offset_before_trim"]),
]
RAMP200_ROWS = ["ramp200_code_errors", "ramp200_missing_codes", "ramp200_transition"]
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class CrossingsError(RuntimeError):
    """A run that left no result, or a result that can't be read."""


# ---- the configuration ------------------------------------------------------------------------------------

def read_config(path=CONFIG):
    """(corners [{name, process, vdd, temp, res, cap}], rows {name: spec})."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"{path}: {error}") from None
    corners = config.get("corner", [])
    rows = {spec["name"]: spec for spec in config.get("spec", [])}
    if not corners or not rows:
        raise CrossingsError(f"{path}: no corners or no rows")
    return corners, rows


def runs(corners, jobs):
    """(label, folder, command) of every signoff sim that `run` makes."""
    out = []
    for corner in corners:
        folder = OUT / corner["name"]
        out.append((corner["name"], folder, ["signoff", "sim", str(CONFIG), *BLOCK_BENCHES, "--corner", corner["name"],
                                             "-j", str(jobs), "--out", str(folder)]))
    for duty in DUTIES:
        folder = OUT / f"ramp200_duty_{duty}"
        out.append((f"{RAMP200_CORNER} duty {duty}", folder, ["signoff", "sim", str(CONFIG), "ramp200", "--at", f"duty={duty}",
                                                              "-j", str(jobs), "--out", str(folder)]))
    return out


# ---- signoff's result table --------------------------------------------------------------------------------

def read_table(path, rows):
    """{row name: {worst, unit, status}} from a run's spec/table.md; rows {name: spec} gives each row's about."""
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path}: no such file (the run left no result)")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 3 or cells[0] != HEADER:
        raise CrossingsError(f"{path}: not signoff's result table (header {cells[0] if cells else None})")
    by_about = {spec["about"]: name for name, spec in rows.items()}
    found = {}
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(HEADER):
            raise CrossingsError(f"{path}, line {number}: {len(row)} cells, not {len(HEADER)}")
        name = by_about.get(row[0])
        if name is None:
            raise CrossingsError(f"{path}, line {number}: a row that {CONFIG} does not hold: {row[0]!r}")
        found[name] = {"worst": row[2], "unit": row[3], "status": row[7]}
    return found


def verdict(status):
    """'met', 'missed' or 'printed' (a stretch row, which gates nothing), from signoff's status words."""
    if status.startswith("met"):
        return "printed" if "stretch" in status else "met"
    if status.startswith("measured") and "stretch" in status:
        return "printed"
    if "stretch" in status:
        return "printed, missed"
    return "missed"


def cell(result):
    if result is None:
        return "no result"
    mark = {"met": "", "printed": "", "printed, missed": " (over its budget)", "missed": " **missed**"}[verdict(result["status"])]
    return f"{result['worst']}{mark}"


# ---- the document -------------------------------------------------------------------------------------------

def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']}")
    text = " and ".join(parts) if parts else "none"
    unit = f" {spec['unit']}" if spec.get("unit") and parts else ""
    return text + unit + (" (printed)" if spec.get("stretch") else "")


def render(corners, rows, results, ramp200, run_note):
    """The markdown of doc/crossings.md. results {corner: {row: result} or None}; ramp200 {duty: ... or None}."""
    out = ["# plaquant — crossings", "",
           f"Written by `python3 -m plaquant.crossings table` from the values of one run of `make crossings` ({run_note}), "
           "on the schematic netlists, with the encoder extracted from its drawing. Do not edit by hand.", "",
           "## 1. Conditions", "",
           "Each block's shortest bench runs once at each of the crossings below, outside CI. The limits are the "
           "project's block budgets; a row marked printed has its budget at one corner only, or a bench that "
           "estimates its loads, and gates nothing.", "",
           "| crossing | process | vdd (V) | temperature (°C) | R and C |", "|---|---|---|---|---|"]
    for corner in corners:
        rc = corner.get("res", "typical") if corner.get("res") == corner.get("cap") else f"R {corner.get('res')}, C {corner.get('cap')}"
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {rc} |")
    missed = []
    section = 2
    for title, names in GROUPS:
        out += ["", f"## {section}. {title}", "", "The worst figure of each row at each crossing follows.", "",
                "| crossing | " + " | ".join(names) + " |", "|---|" + "---|" * len(names),
                "| limit | " + " | ".join(limit_text(rows[n]) for n in names) + " |"]
        for corner in corners:
            found = results.get(corner["name"])
            line = [cell(None if found is None else found.get(n)) for n in names]
            out.append(f"| {corner['name']} | " + " | ".join(line) + " |")
            if found is None:
                missed.append(f"{', '.join(names)} at {corner['name']}: the run left no result")
                continue
            for n in names:
                result = found.get(n)
                if result is None or verdict(result["status"]) == "missed":
                    missed.append(f"{n} at {corner['name']}: " + ("no result" if result is None else f"{result['worst']} {result['unit']}".strip()))
        section += 1
    out += ["", f"## {section}. Whole macro at 200 MS/s, {RAMP200_CORNER}, both duty ends", "",
            "The ramp200 deck runs with the clock high for 45 % and for 55 % of its 5 ns period.", "",
            "| duty | " + " | ".join(RAMP200_ROWS) + " |", "|---|" + "---|" * len(RAMP200_ROWS),
            "| limit | " + " | ".join(limit_text(rows[n]) for n in RAMP200_ROWS) + " |"]
    for duty in DUTIES:
        found = ramp200.get(duty)
        out.append(f"| {duty} | " + " | ".join(cell(None if found is None else found.get(n)) for n in RAMP200_ROWS) + " |")
        if found is None:
            missed.append(f"ramp200 at duty {duty}: the run left no result")
            continue
        for n in RAMP200_ROWS:
            result = found.get(n)
            if result is None or verdict(result["status"]) == "missed":
                missed.append(f"{n} at duty {duty}: " + ("no result" if result is None else f"{result['worst']} {result['unit']}".strip()))
    section += 1
    out += ["", f"## {section}. Rows missed", ""]
    out += ["Every row was met at every crossing."] if not missed else \
           ["The rows below were missed, or their run left no result:", ""] + [f"- {m}" for m in missed]
    return "\n".join(out) + "\n", missed


# ---- commands ---------------------------------------------------------------------------------------------

def run(jobs):
    corners, _ = read_config()
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "run.txt").write_text(_run_note() + "\n")
    failed = []
    for label, folder, command in runs(corners, jobs):
        print(f"=== crossings: {label}: {' '.join(command)}", flush=True)
        folder.parent.mkdir(parents=True, exist_ok=True)
        with open(folder.parent / f"{folder.name}.log", "w") as log:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
        if not (folder / "spec" / "table.md").is_file():
            failed.append(f"{label} (exit {done.returncode}, see {folder.parent / (folder.name + '.log')})")
    if failed:
        print("crossings: runs that left no result: " + "; ".join(failed), file=sys.stderr)
    return failed


def table():
    corners, rows = read_config()
    results, ramp200, problems = {}, {}, []
    for corner in corners:
        try:
            results[corner["name"]] = read_table(OUT / corner["name"] / "spec" / "table.md", rows)
        except CrossingsError as error:
            results[corner["name"]] = None
            problems.append(str(error))
    for duty in DUTIES:
        try:
            ramp200[duty] = read_table(OUT / f"ramp200_duty_{duty}" / "spec" / "table.md", rows)
        except CrossingsError as error:
            ramp200[duty] = None
            problems.append(str(error))
    note_file = OUT / "run.txt"
    note = note_file.read_text().strip() if note_file.is_file() else "a run that recorded no commit"
    text, missed = render(corners, rows, results, ramp200, note)
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text(text)
    print(f"crossings: wrote {TABLE}; {len(missed)} row(s) missed or without result")
    for problem in problems:
        print(f"crossings: {problem}", file=sys.stderr)
    return missed


def _run_note():
    """The date and the commit the runs start from."""
    date = datetime.date.today().isoformat()
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown commit", ""
    return f"{date}, commit {commit}" + (" with local changes" if dirty else "")


def main(argv):
    jobs = 2
    if "--jobs" in argv:
        index = argv.index("--jobs")
        try:
            jobs = int(argv[index + 1])
        except (IndexError, ValueError):
            print("usage: python3 -m plaquant.crossings run|table|all [--jobs N]", file=sys.stderr)
            return 2
        argv = argv[:index] + argv[index + 2:]
    if len(argv) != 1 or argv[0] not in ("run", "table", "all"):
        print("usage: python3 -m plaquant.crossings run|table|all [--jobs N]", file=sys.stderr)
        return 2
    try:
        failed = run(jobs) if argv[0] in ("run", "all") else []
        missed = table() if argv[0] in ("table", "all") else []
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
