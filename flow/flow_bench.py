"""cal_ctrl's stock OpenROAD flow as a command bench: runs flow/run.sh into $SIGNOFF_DIR (else
build/flow), then reads the flow's own reports and prints, one a line:

    violations = N        routing DRC violations left by the final detailed route (5_2_route.log)
    setup_slack_ns = X    worst setup slack over the slow and fast corners, routed, 5 % derate (6_corners.rpt)
    hold_slack_ns = Y     worst hold slack over both
    logic_idd_ua = Z      supply current at typical, 1.8 V (6_power_tt.rpt, written by flow/power.tcl):
                          report_power with CLK 1 MHz and TONE 1 MHz, START one edge a millisecond, the data
                          inputs (rst_n, hit, capsel) at 0.1 transitions per CLK cycle, propagated by OpenSTA
                          through the logic and registers (vectorless)

Exits non-zero when the flow fails, a report or a section is missing, or a line does not parse.
    python3 flow/flow_bench.py [--reuse]     --reuse: read the run folder as it is, without running the flow
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUB = os.path.join("sky130hd", "cal_ctrl", "base")   # PLATFORM/DESIGN_NICKNAME/FLOW_VARIANT
CORNERS = ("slow", "fast")
VDD = 1.8


class ReportError(Exception):
    """A report, a section or a figure that is missing or does not parse."""


NUM = r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?"


def route_violations(log_text):
    """Violations after the last detailed-route iteration: the last 'Number of violations = N'."""
    found = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", log_text, re.M)
    if not found:
        raise ReportError("route log: no 'Number of violations' line")
    last = found[-1]
    if not re.fullmatch(r"\d+", last):
        raise ReportError(f"route log: violations '{last}' is not a count")
    return int(last)


def corner_slacks(text):
    """{(corner, check): worst slack in ns} from 6_corners.rpt: sections '== corner C setup|hold',
    each report_checks output holding one worst path per path group; the least slack is taken."""
    sections = re.split(r"^== corner (\S+) (\S+)\s*$", text, flags=re.M)
    out = {}
    for i in range(1, len(sections) - 1, 3):
        corner, check, body = sections[i], sections[i + 1], sections[i + 2]
        if check not in ("setup", "hold"):
            raise ReportError(f"corners report: unknown check '{check}'")
        lines = [ln for ln in body.splitlines() if re.search(r"\bslack\b", ln)
                 and not ln.strip().startswith(("worst", "tns", "wns"))]
        if not lines:
            raise ReportError(f"corners report: no slack line for {corner} {check}")
        values = []
        for ln in lines:
            m = re.fullmatch(rf"\s*({NUM})\s+slack \((MET|VIOLATED)\)\s*", ln)
            if not m:
                raise ReportError(f"corners report: unreadable slack line '{ln.strip()}'")
            v = float(m.group(1))
            if (v < 0) != (m.group(2) == "VIOLATED"):
                raise ReportError(f"corners report: slack {v} marked {m.group(2)}")
            values.append(v)
        if (corner, check) in out:
            raise ReportError(f"corners report: {corner} {check} given twice")
        out[(corner, check)] = min(values)
    return out


def worst(slacks, check, corners=CORNERS):
    """The least slack of one check over the corners; each corner must be present."""
    missing = [c for c in corners if (c, check) not in slacks]
    if missing:
        raise ReportError(f"corners report: no {check} section for {', '.join(missing)}")
    return min(slacks[(c, check)] for c in corners)


def total_power_w(text):
    """Total power in W from OpenSTA's report_power (the 'Total' row's fourth column)."""
    rows = [ln.split() for ln in text.splitlines() if ln.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise ReportError(f"power report: {len(rows)} 'Total' rows, expected 1")
    row = rows[0]
    if len(row) < 5 or not all(re.fullmatch(NUM, x) for x in row[1:5]):
        raise ReportError(f"power report: unreadable Total row '{' '.join(row)}'")
    internal, switching, leakage, total = (float(x) for x in row[1:5])
    if abs(internal + switching + leakage - total) > 0.02 * abs(total) + 1e-12:
        raise ReportError("power report: Total is not the sum of its parts")
    return total


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path) as f:
        return f.read()


def figures(run):
    """The bench's figures from a run folder: {name: value}."""
    logs = os.path.join(run, "logs", SUB)
    reports = os.path.join(run, "reports", SUB)
    slacks = corner_slacks(read(os.path.join(reports, "6_corners.rpt")))
    return {
        "violations": route_violations(read(os.path.join(logs, "5_2_route.log"))),
        "setup_slack_ns": worst(slacks, "setup"),
        "hold_slack_ns": worst(slacks, "hold"),
        "logic_idd_ua": total_power_w(read(os.path.join(reports, "6_power_tt.rpt"))) / VDD * 1e6,
    }


def main(argv):
    run = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    if "--reuse" not in argv:
        # the flow's own messages go to stderr: stdout carries the figures alone
        p = subprocess.run(["bash", os.path.join(ROOT, "flow", "run.sh"), run], cwd=ROOT, stdout=sys.stderr)
        if p.returncode != 0:
            print(f"flow failed (exit {p.returncode})", file=sys.stderr)
            return 1
    try:
        figs = figures(run)
    except ReportError as e:
        print(f"flow_bench: {e}", file=sys.stderr)
        return 1
    print(f"violations = {figs['violations']}")
    print(f"setup_slack_ns = {figs['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figs['hold_slack_ns']:.4f}")
    print(f"logic_idd_ua = {figs['logic_idd_ua']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
