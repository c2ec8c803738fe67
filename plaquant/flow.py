# ------------------------------------------------------------------
# flow.py   stock OpenROAD flow on trim_search, slack and violations
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .costs import cpu_seconds

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
REPORTS = Path("build/flow/reports/sky130hd/trim_search/base")
LOGS = Path("build/flow/logs/sky130hd/trim_search/base")
RESULTS = Path("build/flow/results/sky130hd/trim_search/base")
CORNERS = ("slow", "fast")
PERIOD_NS = 10.0      # the macro's clock, 100 MS/s
DERATE = 0.05

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


class FlowError(RuntimeError):
    """The flow's reports could not give a figure."""


# ---- reports (pure) ----------------------------------------------------------------------------------------

def sections(text):
    """The sections of an ORFS metrics report, {title: body}; a title is the line between a ===== rule and
    a ----- rule."""
    lines = text.splitlines()
    found, title, body = {}, None, []
    i = 0
    while i < len(lines):
        if lines[i].startswith("=====") and i + 2 < len(lines) and lines[i + 2].startswith("-----"):
            if title is not None:
                found[title] = "\n".join(body)
            title, body = lines[i + 1].strip(), []
            i += 3
            continue
        if title is not None:
            body.append(lines[i])
        i += 1
    if title is not None:
        found[title] = "\n".join(body)
    return found


def section(text, stage, name):
    found = sections(text)
    title = f"{stage} {name}"
    if title not in found:
        raise FlowError(f"no section '{title}' in the report")
    return found[title]


def path_slacks(body):
    """Every path's slack in a report_checks section, with the corner that each path names."""
    slacks, corner = [], None
    for line in body.splitlines():
        if match := re.match(r"^Corner: (\S+)\s*$", line):
            corner = match.group(1)
        elif "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"slack line not understood: {line.strip()!r}")
            value, verdict = float(match.group(1)), match.group(2)
            if (verdict == "MET") != (value >= 0):
                raise FlowError(f"slack {value} reported as {verdict}")
            if corner not in CORNERS:
                raise FlowError(f"a path with slack {value} names no corner of {CORNERS} (corner {corner!r})")
            slacks.append((value, corner))
            corner = None
    if not slacks:
        raise FlowError("a report_checks section with no path")
    return slacks


def setup_slack(text, stage="finish"):
    """Worst setup (and recovery) slack (ns): the report's worst max slack and its worst max path, whichever
    is lower; both corners are loaded, so each is the worst over them."""
    match = re.search(r"^worst slack max (-?\d+(?:\.\d+)?)\s*$", section(text, stage, "report_worst_slack"), re.M)
    if not match:
        raise FlowError("report_worst_slack gives no 'worst slack max'")
    paths = path_slacks(section(text, stage, "report_checks -path_delay max"))
    return min(float(match.group(1)), *(value for value, _ in paths))


def hold_slack(text, stage="finish"):
    """Worst hold (and removal) slack (ns) over the worst min path of each path group."""
    return min(value for value, _ in path_slacks(section(text, stage, "report_checks -path_delay min")))


def corners_read(log):
    """The corners whose Liberty the final report's OpenROAD read."""
    read = set(re.findall(r"read_liberty -corner (\S+) ", log))
    missing = [corner for corner in CORNERS if corner not in read]
    if missing:
        raise FlowError(f"the final report read no Liberty for corner {', '.join(missing)}")
    return sorted(read)


def constraints(sdc):
    """The final SDC must time the macro's clock with the 5 % derate, late and early."""
    periods = [float(p) for p in re.findall(r"^create_clock -name clk -period (\S+) ", sdc, re.M)]
    if len(periods) != 1:
        raise FlowError(f"the final SDC creates clk {len(periods)} times")
    if periods[0] > PERIOD_NS + 1e-9:
        raise FlowError(f"the final SDC's clock period is {periods[0]} ns, not {PERIOD_NS} ns")
    derates = dict(re.findall(r"^set_timing_derate -(early|late) (\S+)\s*$", sdc, re.M))
    if set(derates) != {"early", "late"}:
        raise FlowError("the final SDC has no early and late set_timing_derate")
    early, late = float(derates["early"]), float(derates["late"])
    if early > 1 - DERATE + 1e-9 or late < 1 + DERATE - 1e-9:
        raise FlowError(f"the final SDC derates by {early} early and {late} late, less than {DERATE:.0%}")
    return periods[0], early, late


def route_drc_count(text):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and count == 0:
        raise FlowError("the detailed-route DRC report holds text but no 'violation type:' entry")
    return count


def router_count(log):
    """The detailed router's own count after its last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the detailed route's log gives no number of violations (DRT-0199)")
    return int(counts[-1])


def antenna_count(log):
    """Net and pin antenna violations from the last check_antennas in the detailed route's log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", log)
    if not nets or not pins:
        raise FlowError("the detailed route's log has no antenna check (ANT-0001 and ANT-0002)")
    return int(nets[-1]) + int(pins[-1])


def figures(work):
    """The three figures from a finished flow's reports and logs under `work` (the project's root)."""
    work = Path(work)
    try:
        final = (work / REPORTS / "6_finish.rpt").read_text()
        final_log = (work / LOGS / "6_report.log").read_text()
        drc = (work / REPORTS / "5_route_drc.rpt").read_text()
        route_log = (work / LOGS / "5_2_route.log").read_text()
        sdc = (work / RESULTS / "6_final.sdc").read_text()
    except OSError as error:
        raise FlowError(f"a report of the flow is missing: {error}") from None
    corners_read(final_log)
    constraints(sdc)
    drc_count = route_drc_count(drc)
    if drc_count != router_count(route_log):
        raise FlowError(f"the DRC report lists {drc_count} violations, the router's log {router_count(route_log)}")
    antennas = antenna_count(route_log)
    return {
        "setup_slack_ns": setup_slack(final),
        "hold_slack_ns": hold_slack(final),
        "route_violations": drc_count + antennas,
        "route_drc": drc_count,
        "antenna_violations": antennas,
    }


# ---- the run -------------------------------------------------------------------------------------------------

def main():
    start = time.time()
    done = subprocess.run([str(SCRIPT)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        print(f"flow bench: flow/run.sh failed\n{done.stdout[-3000:]}{done.stderr[-3000:]}", file=sys.stderr)
        return 1
    try:
        out = figures(ROOT)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    # the reports that gave the figures, kept beside the run's other files
    if os.environ.get("SIGNOFF_DIR"):
        for name in ("6_finish.rpt", "5_route_drc.rpt", "drt_antennas.log"):
            shutil.copy(ROOT / REPORTS / name, Path(os.environ["SIGNOFF_DIR"]) / name)
    print(f"setup_slack_ns = {out['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {out['hold_slack_ns']:.3f}")
    print(f"route_violations = {out['route_violations']}")
    print(f"route_drc = {out['route_drc']}")
    print(f"antenna_violations = {out['antenna_violations']}")
    usage = os.times()
    print("runs = 1")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"# flow bench: {usage.children_user + usage.children_system:.0f} s CPU in the flow, {time.time() - start:.0f} s elapsed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
