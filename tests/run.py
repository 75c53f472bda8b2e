"""The project's test command (make test calls it): every suite, then the closing line.

Suites: the measurement tests (tests/test_*.py, unittest), the logic's Icarus bench and synthesis check
(make rtl-test, make rtl-synth), and `signoff run` on each configuration in signoff/. A suite that cannot
run counts as failed. signoff's verdict SIGNOFF OPEN (everything that failed is on
signoff/pending, which this prints) passes CI; only SIGNOFF PASS is signed off.
"""
import glob
import os
import subprocess
import sys
import time
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(cmd, log):
    t0 = time.time()
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT, shell=True)
    return p.returncode, time.time() - t0


def main():
    os.makedirs(os.path.join(ROOT, "build", "test"), exist_ok=True)
    passed = failed = 0

    # 1. measurement tests, case by case
    # tests/ is not a package: discover it as its own top level (ROOT stays importable for
    # benches.lib through sys.path)
    sys.path.insert(0, ROOT)
    tests = os.path.join(ROOT, "tests")
    suite = unittest.defaultTestLoader.discover(tests, pattern="test_*.py", top_level_dir=tests)
    result = unittest.TextTestRunner(verbosity=1, stream=sys.stdout).run(suite)
    bad = len(result.failures) + len(result.errors)
    if result.testsRun == 0:
        print("no measurement test ran")
        bad += 1
    passed += result.testsRun - len(result.failures) - len(result.errors)
    failed += bad

    # 2. suites run by make targets, one count each
    for name, cmd in (("rtl-test", "make -s rtl-test"), ("rtl-synth", "make -s rtl-synth")):
        log = os.path.join(ROOT, "build", "test", name + ".log")
        rc, dt = run(cmd, log)
        with open(log) as f:
            print(f.read()[-3000:])
        print(f"{name}: {'passed' if rc == 0 else 'FAILED'} ({dt:.0f} s)")
        passed, failed = (passed + 1, failed) if rc == 0 else (passed, failed + 1)

    # 3. signoff run, whole, on each configuration
    configs = sorted(c for c in glob.glob(os.path.join(ROOT, "signoff", "*.toml"))
                     if not c.endswith(".limits.toml"))
    if not configs:
        print("no signoff configuration")
        failed += 1
    # the configurations run side by side: the small one (biquad 2's own sign-off) fills the cores
    # that the large one leaves idle in its last checks, in place of running after it
    jobs = []
    for c in configs:
        rel = os.path.relpath(c, ROOT)
        log = os.path.join(ROOT, "build", "test", os.path.basename(c) + ".log")
        stream = open(log, "w")
        jobs.append((rel, log, stream, time.time(),
                     subprocess.Popen(f"signoff run {rel}", cwd=ROOT, stdout=stream,
                                      stderr=subprocess.STDOUT, shell=True)))
    for rel, log, stream, t0, proc in jobs:
        rc = proc.wait()
        dt = time.time() - t0
        stream.close()
        with open(log) as f:
            text = f.read()
        print(text[-20000:])
        last = text.strip().splitlines()[-1] if text.strip() else ""
        ok = rc == 0 and (last.startswith("SIGNOFF PASS") or last.startswith("SIGNOFF OPEN"))
        print(f"signoff run {rel}: {last or 'no verdict'} ({dt:.0f} s)")
        passed, failed = (passed + 1, failed) if ok else (passed, failed + 1)

    pending = os.path.join(ROOT, "signoff", "pending")
    print("\nsignoff/pending (what is not met or not built yet):")
    if os.path.exists(pending):
        with open(pending) as f:
            print(f.read())
    else:
        print("(no file)")
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
