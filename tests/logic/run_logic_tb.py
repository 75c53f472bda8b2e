"""logic_tb: the command bench of rtl/cal_ctrl.sv around the real-number model (model/*.sv).

Compiles tests/logic/tb_logic.sv with the model and the RTL (iverilog -g2012), runs each case
in its own vvp run (in $SIGNOFF_DIR when set, else build/logic), and prints one line a case,
    case NAME: met (...)  /  case NAME: missed (...)
then the figures
    failures = N     cases missed, or that printed no verdict
    x_outputs = N    cal_ctrl outputs X or Z after RST_N is released, summed over the cases'
                     check points (idle, mid pass 1, mid pass 2, after DONE, ...)
Exit status non-zero when the bench cannot run: no iverilog/vvp, a compile error, a missing
parameter file, or a case that printed no verdict (a crash, a $fatal of the model). Misses of
cases are figures, not errors. No wall-clock limit: each case bounds itself in tone and CLK
periods.

Usage: python3 tests/logic/run_logic_tb.py [--params FILE] [--case NAME ...]
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = ["search_1m", "search_100k", "search_10k_capsel", "droop_up_1m", "droop_down_1m",
         "droop_up_limit_1m", "droop_down_limit_1m", "droop_up_limit_100k", "droop_down_limit_100k",
         "no_hit_pass1", "no_hit_pass2", "tone_stopped", "capsel_edge_mid", "start_short",
         "start_during", "start_after_reset_capsel1", "clk_fast_1m", "clk_slow_1m", "reset_states",
         "start_after_done"]
# the bench's own known answer, run by tests/test_model.py, not by default
SELF_CHECKS = ["x_known"]
SOURCES = ["tests/logic/tb_logic.sv", "model/osc_model.sv", "model/filter_model.sv",
           "model/pkdet_model.sv", "rtl/cal_ctrl.sv"]
CASE_RE = re.compile(r"^case (\w+): (met|missed) \((.*)\)$")
XOUT_RE = re.compile(r"^x_outputs (\w+) = (\d+)$")


def compile_bench(outdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found on PATH")
    vvp = os.path.join(outdir, "tb_logic.vvp")
    cmd = ["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", vvp] + \
          [os.path.join(ROOT, s) for s in SOURCES]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + p.stdout + p.stderr)
    return vvp


def parse_case(name, text):
    """(verdict, detail, x_outputs) of one case's output; verdict None when it printed none."""
    verdict = detail = xout = None
    for line in text.splitlines():
        m = CASE_RE.match(line.strip())
        if m and m.group(1) == name:
            verdict, detail = m.group(2), m.group(3)
        m = XOUT_RE.match(line.strip())
        if m and m.group(1) == name:
            xout = int(m.group(2))
    if verdict is None or xout is None:
        return None, None, None
    return verdict, detail, xout


def run_case(vvp, name, params, outdir):
    p = subprocess.run(["vvp", "-n", vvp, f"+case={name}", f"+model_params={params}"],
                       cwd=outdir, capture_output=True, text=True)
    with open(os.path.join(outdir, f"case_{name}.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    verdict, detail, xout = parse_case(name, p.stdout)
    if p.returncode != 0 or verdict is None:
        return None, (p.stdout + p.stderr).strip()[-600:], None
    return verdict, detail, xout


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--params", default=os.path.join(ROOT, "tests", "cases", "model_params_tt.txt"))
    ap.add_argument("--case", action="append")
    a = ap.parse_args(argv)
    params = os.path.abspath(a.params)
    if not os.path.isfile(params):
        print(f"logic_tb: parameter file {params} not found")
        return 2
    cases = a.case or CASES
    for c in cases:
        if c not in CASES + SELF_CHECKS:
            print(f"logic_tb: unknown case {c}")
            return 2
    outdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(outdir, exist_ok=True)
    try:
        vvp = compile_bench(outdir)
    except RuntimeError as e:
        print(f"logic_tb: {e}")
        return 2
    failures = xsum = 0
    broken = []
    for c in cases:
        verdict, detail, xout = run_case(vvp, c, params, outdir)
        if verdict is None:
            print(f"case {c}: no verdict (simulation did not complete): {detail}")
            failures += 1
            broken.append(c)
            continue
        print(f"case {c}: {verdict} ({detail})", flush=True)
        failures += verdict != "met"
        xsum += xout
    if broken:
        print(f"logic_tb: no verdict from {', '.join(broken)}")
        return 1
    print(f"failures = {failures}")
    print(f"x_outputs = {xsum}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
