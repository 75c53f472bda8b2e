"""Command bench pkdet_params: the detector's figures for the real-number model at both tones.

Method (benches/lib/pkdet_params.py has it in full): the core's bias and detector instances,
driven by the filter's output model (a sine through 20 kohm per side into the 0.5 pF pin load)
and the logic's controls through the core's kit buffers; one transient a tone: clear, UPDATE for
8 periods at the held amplitude (110 mV peak differential at 1 MHz, 100 mV at 100 kHz), hold in
the scan state (drift), then the TRACK = 0 and TRACK = 1 trips, each on a coarse amplitude ramp
(1 % of A a period) and a fine one (0.2 % a period) from just under the coarse reading. delta is
the charge-sharing step of HOLD at the end of UPDATE, off the rest of the TRACK = 0 trip, eps the
TRACK = 1 trip less off; droop in mV/us of the held differential value, signed.

Prints delta_1m, eps_1m, offset_of_delta_1m, droop_1m_mv_per_us, the same with _100k, cpu_1m_s and
cpu_100k_s (ngspice's CPU seconds of each run) and cpu_s (their sum); exits non-zero with no figure
when a run or a measure fails.

usage: python3 benches/pkdet_params.py
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "lib"))
import chain  # noqa: E402
import pkdet_params  # noqa: E402

TONES = (("1m", 1e6), ("100k", 1e5))


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    cpu = {}
    out = []
    try:
        for name, f in TONES:
            r = pkdet_params.measure(f, lambda n, b: chain.ngspice(n, b, cpu), name)
            out += [(f"delta_{name}", r["delta"]), (f"eps_{name}", r["eps"]),
                    (f"offset_of_delta_{name}", r["offset_of_delta"]),
                    (f"droop_{name}_mv_per_us", r["droop_mv_per_us"])]
    except (chain.BenchError, pkdet_params.MeasureError) as e:
        print(f"pkdet_params: {e}", file=sys.stderr)
        return 1
    for k, v in out:
        print(f"{k} = {v:.6g}")
    for name, _ in TONES:
        print(f"cpu_{name}_s = {cpu[f'pkdet_{name}']:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
