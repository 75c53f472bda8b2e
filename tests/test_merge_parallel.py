"""tools/merge_parallel.py: parallel kit transistors into one instance (biquad 2's extraction)."""
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import merge_parallel as mp  # noqa: E402

N = "sky130_fd_pr__nfet_01v8_lvt"
P = "sky130_fd_pr__pfet_01v8_lvt"


def cell(*lines):
    return ".subckt top A B G VSS\n" + "\n".join(lines) + "\n.ends\n"


def instances(text):
    return [ln.split() for ln in text.splitlines() if ln.startswith("XM")]


def params(words):
    return dict(w.split("=", 1) for w in words if "=" in w)


class Merge(unittest.TestCase):
    def test_three_fingers_both_ways_round(self):
        # two fingers drawn A->B, one B->A: one instance of 3, areas as the mean of the turned set
        text, n_in, n_out = mp.merge(cell(
            f"X0 A G B VSS {N} ad=2 pd=10 as=4 ps=20 w=16 l=0.5",
            f"X1 B G A VSS {N} ad=6 pd=30 as=0 ps=0 w=16 l=0.5",
            f"X2 A G B VSS {N} ad=1 pd=5 as=8 ps=40 w=16 l=0.5"))
        self.assertEqual((n_in, n_out), (3, 1))
        (words,) = instances(text)
        self.assertEqual(words[1:5], ["A", "G", "B", "VSS"])
        p = params(words)
        self.assertEqual((p["mult"], p["m"], p["w"], p["l"]), ("3", "3", "16", "0.5"))
        # drain side A: 2, 0 (turned: X1's as), 1 -> mean 1; source side B: 4, 6, 8 -> 6
        self.assertAlmostEqual(float(p["ad"]), 1.0)
        self.assertAlmostEqual(float(p["as"]), 6.0)
        self.assertAlmostEqual(float(p["pd"]), 5.0)
        self.assertAlmostEqual(float(p["ps"]), 30.0)

    def test_order_of_the_fingers_does_not_matter(self):
        a = f"X0 A G B VSS {N} ad=2 as=4 w=16 l=0.5"
        b = f"X1 B G A VSS {N} ad=7 as=3 w=16 l=0.5"
        one, _, _ = mp.merge(cell(a, b))
        two, _, _ = mp.merge(cell(b, a))
        self.assertEqual(instances(one), instances(two))
        self.assertAlmostEqual(float(params(instances(one)[0])["ad"]), 2.5)   # (2 + 3) / 2
        self.assertAlmostEqual(float(params(instances(one)[0])["as"]), 5.5)   # (4 + 7) / 2

    def test_unlike_fingers_stay_apart(self):
        text, n_in, n_out = mp.merge(cell(
            f"X0 A G B VSS {N} w=16 l=0.5",
            f"X1 A G B VSS {N} w=8 l=0.5",      # another width
            f"X2 A A B VSS {N} w=16 l=0.5",     # another gate
            f"X3 A G B VSS {P} w=16 l=0.5",     # another model
            f"X4 A G B A {N} w=16 l=0.5"))      # another bulk
        self.assertEqual((n_in, n_out), (5, 5))
        self.assertTrue(all(params(w)["mult"] == "1" for w in instances(text)))

    def test_other_lines_kept_and_subckts_apart(self):
        text, n_in, n_out = mp.merge(
            "* title\n" + cell(f"X0 A G B VSS {N} w=1 l=1", "C0 A VSS 1.5f",
                               "X9 A VSS sky130_fd_pr__cap_mim_m3_1 l=2.83 w=2.83")
            + ".subckt other A B G VSS\n" + f"X0 A G B VSS {N} w=1 l=1\n.ends\n")
        self.assertEqual((n_in, n_out), (2, 2))    # the same finger in two cells is not merged
        self.assertIn("C0 A VSS 1.5f", text)
        self.assertIn("X9 A VSS sky130_fd_pr__cap_mim_m3_1 l=2.83 w=2.83", text)
        self.assertTrue(text.startswith("* title"))

    def test_continuation_and_quoted_expressions(self):
        text, _, n_out = mp.merge(cell(f"X0 A G B VSS {N} w=2 l=4 ad='W * 0.29'", "+ as='W * 0.29'",
                                       f"X1 A G B VSS {N} w=2 l=4 ad='W * 0.29' as='W * 0.29'"))
        self.assertEqual(n_out, 1)
        self.assertEqual(params(instances(text)[0])["mult"], "2")

    def test_scale_suffixes(self):
        self.assertAlmostEqual(mp.number("3.83776k"), 3837.76)
        self.assertAlmostEqual(mp.number("2meg"), 2e6)
        self.assertAlmostEqual(mp.number("1.5u"), 1.5e-6)
        self.assertAlmostEqual(mp.number("-4"), -4.0)
        for bad in ("", "abc", "1.2.3", "3x"):
            with self.assertRaises(mp.NetlistError):
                mp.number(bad)

    def test_garbled_lines_fail(self):
        for bad in (cell(f"X0 A G B {N} w=1 l=1"),                 # three nets
                    cell(f"X0 A G B VSS {N} w=1 l"),               # a parameter without '='
                    cell(f"X0 A G B VSS {N} w=1 l=1 m=2"),         # already multiplied
                    cell(f"X0 A G B VSS {N} w=1 l=1 ad=zz"),       # an area that is no number
                    f"X0 A G B VSS {N} w=1 l=1\n",                 # outside any .subckt
                    ".subckt top A\n" + f"X0 A G B VSS {N} w=1 l=1\n",   # no .ends
                    ".ends\n"):
            with self.assertRaises(mp.NetlistError, msg=bad):
                mp.merge(bad)

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as d:
            src, dst = os.path.join(d, "in.spice"), os.path.join(d, "out.spice")
            with open(src, "w") as f:
                f.write(cell(f"X0 A G B VSS {N} w=1 l=1", f"X1 B G A VSS {N} w=1 l=1"))
            self.assertEqual(mp.main(["mp", src, dst]), 0)
            with open(dst) as f:
                out = f.read()
            self.assertIn("2 kit transistors merged into 1 instances", out)
            self.assertEqual(mp.main(["mp", os.path.join(d, "missing.spice"), dst]), 1)
            with open(src, "w") as f:
                f.write(cell("C0 A VSS 1f"))
            self.assertEqual(mp.main(["mp", src, dst]), 1)        # no transistor at all
            self.assertEqual(mp.main(["mp", src]), 2)


if __name__ == "__main__":
    unittest.main()
