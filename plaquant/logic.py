# ------------------------------------------------------------------
# logic.py   trim_search's Icarus bench around the model
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import tester
from .costs import cpu_seconds

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("logic/trim_search_tb.sv", "logic/trim_search.sv", "model/plaquant_model.sv")
COUNTS = ("failures", "reset_unknowns", "searches", "neighbour_codes")
MEASURES = ("boundary_upper_fraction", "residual_worst_mv")
SHOWN = 20            # the bench prints its first failures one by one
OLDEST_ICARUS = 12    # /usr/bin holds an older Icarus that lacks the bench's SystemVerilog


class LogicError(RuntimeError):
    """The bench could not produce its figures."""


# ---- the bench's log (pure) -------------------------------------------------------------------------

def parse_log(text):
    """Figures and failure lines from the bench's output. Every line must be a figure, a failure, or the
    closing `end`, and every figure must be there exactly once."""
    figures, failed, ended = {}, [], False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if ended:
            raise LogicError(f"line {number} after the bench's end: {line!r}")
        if line == "end":
            ended = True
        elif line.startswith("fail "):
            failed.append(line[5:])
        elif line.startswith("error "):
            raise LogicError(f"the bench stopped: {line[6:]}")
        elif match := re.fullmatch(r"figure (\w+) (\S+)", line):
            name, value = match.groups()
            if name not in COUNTS + MEASURES:
                raise LogicError(f"line {number}: unknown figure {name!r}")
            if name in figures:
                raise LogicError(f"line {number}: figure {name!r} given twice")
            try:
                figures[name] = int(value) if name in COUNTS else float(value)
            except ValueError:
                raise LogicError(f"line {number}: {name} is not a number: {value!r}") from None
            if figures[name] != figures[name] or figures[name] < 0:
                raise LogicError(f"line {number}: {name} = {value} is not a count or measure")
        else:
            raise LogicError(f"line {number} not understood: {line!r}")
    if not ended:
        raise LogicError("the bench did not reach its end (a crash or a $fatal)")
    missing = [name for name in COUNTS + MEASURES if name not in figures]
    if missing:
        raise LogicError(f"the bench printed no {', '.join(missing)}")
    if len(failed) != min(figures["failures"], SHOWN):
        raise LogicError(f"{len(failed)} failure lines against failures = {figures['failures']}")
    if figures["searches"] == 0:
        raise LogicError("the bench ran no search")
    return figures, failed


def icarus_version(text):
    """The major version from `iverilog -V`'s first line."""
    match = re.search(r"Icarus Verilog version (\d+)\.", text)
    if not match:
        raise LogicError(f"iverilog -V gave no version: {text.strip()[:80]!r}")
    return int(match.group(1))


def levels_file(steps=tester.NOMINAL_STEP_MV):
    """The tester's search level of each comparator, one `k volts` line each."""
    return "".join(f"{k} {tester.search_level(k, steps=steps):.9f}\n" for k in range(1, tester.TAPS + 1))


# ---- the run -----------------------------------------------------------------------------------------

def run(folder):
    """Compile and run the bench in `folder`; returns its figures and failure lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True)
    if icarus_version(version.stdout + version.stderr) < OLDEST_ICARUS:
        raise LogicError(f"iverilog on PATH ({shutil.which('iverilog')}) is older than version {OLDEST_ICARUS}")

    (folder / "levels.txt").write_text(levels_file())
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "trim_search_tb.vvp", *(str(ROOT / s) for s in SOURCES)],
                              cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", "trim_search_tb.vvp", "+levels=levels.txt"], cwd=folder,
                         capture_output=True, text=True)
    (folder / "logic.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp exited with {ran.returncode}:\n{ran.stdout[-2000:]}{ran.stderr[-2000:]}")
    if ran.stderr.strip():
        raise LogicError(f"vvp wrote to stderr:\n{ran.stderr[-2000:]}")
    return parse_log(ran.stdout)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic bench: SIGNOFF_DIR is not set; run it through signoff (signoff sim ... logic)", file=sys.stderr)
        return 2
    start = time.process_time()
    try:
        figures, failed = run(folder)
    except (OSError, LogicError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for line in failed:
        print(f"# fail {line}")
    for name in COUNTS:
        print(f"{name} = {figures[name]}")
    for name in MEASURES:
        print(f"{name} = {figures[name]:.4f}")
    children = os.times()
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"# logic bench: Icarus, {children.children_user + children.children_system:.1f} s CPU in Icarus, "
          f"{time.process_time() - start:.1f} s in Python")
    return 0


if __name__ == "__main__":
    sys.exit(main())
