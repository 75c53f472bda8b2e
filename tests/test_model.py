"""Tests of the real-number model (model/*.sv) with known answers, through short Icarus runs of
tests/logic/tb_model.sv: the oscillator's frequency (eq. 1 with the measured kf), the biquad
chain's gain about f0 (eq. 3, 6), the detector's HIT on steps either side of (1 + eps) and
(1 - delta) in both orders, the droop's sign and size, and the parameter file's failures
(missing file, missing name, garbled line, a name given twice): each must stop the run."""
import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_tt.txt")
SOURCES = ["tests/logic/tb_model.sv", "model/osc_model.sv", "model/filter_model.sv",
           "model/pkdet_model.sv"]


def figures(text):
    out = {}
    for line in text.splitlines():
        m = re.match(r"^(\w+) = ([-+0-9.eE]+)", line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


class ModelRuns(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} not on PATH: the model's tests cannot run")
        cls.tmp = tempfile.mkdtemp(prefix="test_model_")
        cls.vvp = os.path.join(cls.tmp, "tb_model.vvp")
        p = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", cls.vvp]
                           + [os.path.join(ROOT, s) for s in SOURCES], capture_output=True, text=True)
        if p.returncode != 0:
            raise RuntimeError("iverilog failed: " + p.stdout + p.stderr)
        with open(PARAMS) as f:
            cls.text = f.read()

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp, ignore_errors=True)

    def params_file(self, name, text):
        path = os.path.join(self.tmp, name)
        with open(path, "w") as f:
            f.write(text)
        return path

    def sim(self, *args, params=PARAMS):
        plus = [f"+model_params={params}"] if params else []
        return subprocess.run(["vvp", "-n", self.vvp] + plus + list(args), capture_output=True,
                              text=True, cwd=self.tmp)

    def figs(self, *args, params=PARAMS):
        p = self.sim(*args, params=params)
        self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
        return figures(p.stdout)


class Oscillator(ModelRuns):
    # eq. (1) by hand: 2 I_B R1 C_o = 2 x 5 uA x 100 kohm x 2 pF = 2e-12 A s, so the ideal slope
    # is 0.5 MHz/uA; kf = 1.08627 at 1.843 uA (1.001 MHz) and 1.17026 at 0.343 uA (200.7 kHz)
    def test_two_measured_points(self):
        for itun, f_khz in (("1.843", 1001.0), ("0.343", 200.7)):
            f = self.figs("+mode=osc", f"+itun={itun}")
            self.assertAlmostEqual(f["f_osc_tone_hz"] / 1e3, f_khz, delta=f_khz * 1e-3, msg=itun)
            self.assertAlmostEqual(f["f_osc_eq1_hz"] / 1e3, f_khz, delta=f_khz * 1e-6, msg=itun)

    def test_between_the_points_kf_linear(self):
        # 1.093 uA: kf = (1.08627 + 1.17026) / 2 = 1.12827, f = 1.12827 x 546.5 kHz = 616.6 kHz
        f = self.figs("+mode=osc", "+itun=1.093")
        self.assertAlmostEqual(f["f_osc_tone_hz"] / 1e3, 616.6, delta=0.6)

    def test_capsel_divides_by_ten(self):
        # 0.17 uA: kf = 1.17995, f = 100.30 kHz at CAPSEL = 0, 10.030 kHz at CAPSEL = 1
        f0 = self.figs("+mode=osc", "+itun=0.17")
        f1 = self.figs("+mode=osc", "+itun=0.17", "+capsel=1")
        self.assertAlmostEqual(f0["f_osc_tone_hz"] / 1e3, 100.30, delta=0.1)
        self.assertAlmostEqual(f1["f_osc_tone_hz"] / 1e3, 10.030, delta=0.01)


class Chain(ModelRuns):
    RATIOS = (0.9, 0.95, 0.98, 1.0, 1.02, 1.05, 1.1, 3.0)

    def test_gain_about_f0(self):
        f = self.figs("+mode=chain", "+itun=1.843", "+code=27")
        # eq. (5): f0 = r0 k f_osc = 1.001 x 1.000 x 1.001 MHz
        self.assertAlmostEqual(f["f0_hz"], 1.002001e6, delta=10.0)
        # eq. (6) solved for g1: 114.2 mV / ((8/pi^2) 0.36 V) = 0.39136; g2 = g3 = 1
        g1 = 0.1142 / (8 / math.pi ** 2 * 0.36)
        self.assertAlmostEqual(g1, 0.39136, places=4)
        for i, x in enumerate(self.RATIOS):
            # eq. (3), three like biquads, Q^2 = 2: |H| = g1 (1 + 2 (x - 1/x)^2)^(-3/2)
            want = g1 * (1 + 2 * (x - 1 / x) ** 2) ** -1.5
            self.assertAlmostEqual(f[f"gain_{i}"], want, delta=want * 5e-3, msg=f"f/f0 = {x}")
        # the peak: a parabola through 0.98, 1.0, 1.02 has its top within 0.2 % of f0
        a, b, c = f["gain_2"], f["gain_3"], f["gain_4"]
        top = 1.0 + 0.02 * (a - c) / (2 * (a - 2 * b + c))
        self.assertAlmostEqual(top, 1.0, delta=2e-3)

    def test_gain_at_3f0_is_eq7(self):
        f = self.figs("+mode=chain", "+itun=1.843", "+code=27")
        # eq. (7): -35.5 dB at 3 f0 for the three biquads (Q = sqrt 2), relative to the peak
        rel_db = 20 * math.log10(f["gain_7"] / f["gain_3"])
        self.assertAlmostEqual(rel_db, -35.5, delta=0.2)


class FilterAnchors(ModelRuns):
    """f0 and the chain's gain are straight lines in the DAC's current W between the measured
    anchor codes (model/filter_model.sv): a heavy MSB must show at the 31 -> 32 carry."""
    def heavy_msb(self, extra=""):
        text = re.sub(r"(?m)^dac_1_b5_ua\s*=.*$", "dac_1_b5_ua = 0.9", self.text)
        text = re.sub(r"(?m)^gain_1_c63\s*=.*$", "gain_1_c63 = 0.5", text)
        return self.params_file("msb.txt", text + extra)

    def test_carry_follows_the_bits(self):
        # W(31) = 31 x 0.0256 = 0.7936 uA, W(32) = 0.9, W(63) = 1.6936: by hand
        # f0(c) = 701.4007 kHz x (1 + W(c) / W(63)): 1030.09 and 1074.14 kHz
        path = self.heavy_msb()
        f31 = self.figs("+mode=chain", "+itun=1.843", "+code=31", params=path)
        f32 = self.figs("+mode=chain", "+itun=1.843", "+code=32", params=path)
        self.assertAlmostEqual(f31["f0_hz"] / 1e3, 1030.09, delta=0.05)
        self.assertAlmostEqual(f32["f0_hz"] / 1e3, 1074.14, delta=0.05)
        # the gain at f0 at code 32: 0.39136 + (0.5 - 0.39136) x 0.9 / 1.6936 = 0.44910
        self.assertAlmostEqual(f32["gain_3"], 0.44910, delta=0.44910 * 5e-3)

    def test_an_anchor_between_the_ends(self):
        # an anchor at code 16 at 900 kHz bends the line: f0(8) = (701.4007 + 900) / 2 by W
        path = self.heavy_msb("f0_1_c16_khz = 900.0\ngain_1_c16 = 0.4\n")
        f = self.figs("+mode=chain", "+itun=1.843", "+code=8", params=path)
        self.assertAlmostEqual(f["f0_hz"] / 1e3, (701.4007 + 900.0) / 2, delta=0.05)

    def test_anchor_without_gain_stops(self):
        p = self.sim("+mode=osc", params=self.heavy_msb("f0_1_c16_khz = 900.0\n"))
        self.assertNotEqual(p.returncode, 0)
        self.assertIn("gain_1_c16", p.stdout + p.stderr)

    def test_one_anchor_stops(self):
        text = re.sub(r"(?m)^(f0_2_c63_khz|gain_2_c63)\s*=.*$", "", self.text)
        p = self.sim("+mode=osc", params=self.params_file("one.txt", text))
        self.assertNotEqual(p.returncode, 0)
        self.assertIn("fewer than two f0 anchors", p.stdout + p.stderr)


class Detector(ModelRuns):
    # from the file: eps 0.01, delta 0.05, offset 0.08 delta = 0.004 of the held value:
    # trip at 1.014 held (TRACK = 1) and 0.954 held (TRACK = 0); steps 0.3 % either side
    def check(self, track, trip):
        above, below = trip * 1.003, trip * 0.997
        f = self.figs("+mode=pkdet", f"+track={track}", f"+above={above}", f"+below={below}")
        for o in (0, 1):
            self.assertAlmostEqual(f[f"held_{o}_mv"], 100.0, delta=0.05)
            self.assertEqual(f[f"hit_order{o}_above"], 1, f"TRACK {track}, order {o}: above {above}")
            self.assertEqual(f[f"hit_order{o}_below"], 0, f"TRACK {track}, order {o}: below {below}")

    def test_track_high_trips_at_one_plus_eps(self):
        self.check(1, 1.014)

    def test_track_low_trips_at_one_minus_delta(self):
        self.check(0, 0.954)

    def test_droop_both_signs(self):
        for rate, want in (("0.01", 1.0), ("-0.01", -1.0)):
            text = re.sub(r"(?m)^pkdet_droop_mv_per_us\s*=.*$", f"pkdet_droop_mv_per_us = {rate}", self.text)
            path = self.params_file(f"droop{rate}.txt", text)
            f = self.figs("+mode=droop", params=path)
            self.assertAlmostEqual(f["droop_mv"], want, delta=0.02, msg=rate)


class ParameterFile(ModelRuns):
    def assertStops(self, p, words):
        self.assertNotEqual(p.returncode, 0, p.stdout)
        for w in words:
            self.assertIn(w, p.stdout + p.stderr)

    def test_missing_file(self):
        self.assertStops(self.sim("+mode=osc", params=os.path.join(self.tmp, "nofile.txt")),
                         ["cannot be opened"])

    def test_no_path_given(self):
        self.assertStops(self.sim("+mode=osc", params=None), ["+model_params"])

    def test_missing_parameter(self):
        for name in ("osc_f_2_khz", "flt_q_1", "gain_2_c63", "pkdet_eps"):
            text = re.sub(rf"(?m)^{name}\s*=.*$", "", self.text)
            self.assertNotEqual(text, self.text)
            self.assertStops(self.sim("+mode=osc", params=self.params_file("miss.txt", text)),
                             [name, "missing"])

    def test_garbled_line(self):
        text = self.text.replace("pkdet_eps             = 0.01", "pkdet_eps 0.01")
        self.assertNotEqual(text, self.text)
        self.assertStops(self.sim("+mode=osc", params=self.params_file("garbled.txt", text)),
                         ["not 'name = value'"])

    def test_name_given_twice(self):
        self.assertStops(self.sim("+mode=osc", params=self.params_file("twice.txt", self.text + "flt_q_1 = 2.0\n")),
                         ["flt_q_1", "2 times"])


class LogicRunner(unittest.TestCase):
    """tests/logic/run_logic_tb.py: its reading of a case's lines, the X count's known answer,
    and its failures when the bench cannot run."""
    RUNNER = os.path.join(ROOT, "tests", "logic", "run_logic_tb.py")

    @classmethod
    def setUpClass(cls):
        import importlib.util
        spec = importlib.util.spec_from_file_location("run_logic_tb", cls.RUNNER)
        cls.mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(cls.mod)
        cls.tmp = tempfile.mkdtemp(prefix="test_logic_runner_")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp, ignore_errors=True)

    def run_runner(self, *args):
        env = dict(os.environ, SIGNOFF_DIR=self.tmp)
        return subprocess.run(["python3", self.RUNNER] + list(args), capture_output=True, text=True,
                              env=env)

    def test_parse_case(self):
        text = "case search_1m: met (1 MHz: code 27, reference 27)\nx_outputs search_1m = 0\n"
        self.assertEqual(self.mod.parse_case("search_1m", text), ("met", "1 MHz: code 27, reference 27", 0))
        text = "case droop_up_1m: missed (off by 3 codes)\nx_outputs droop_up_1m = 2\n"
        self.assertEqual(self.mod.parse_case("droop_up_1m", text), ("missed", "off by 3 codes", 2))

    def test_parse_no_verdict(self):
        for text in ("", "x_outputs search_1m = 0\n", "case search_1m: met (x)\n",
                     "case search_100k: met (x)\nx_outputs search_100k = 0\n",
                     "case search_1m: passed (x)\nx_outputs search_1m = 0\n"):
            self.assertEqual(self.mod.parse_case("search_1m", text), (None, None, None), text)

    def test_x_count_known_answer(self):
        p = self.run_runner("--case", "x_known")
        self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
        self.assertIn("x_outputs = 6", p.stdout)

    def test_missing_params_file_fails(self):
        p = self.run_runner("--params", os.path.join(self.tmp, "nofile.txt"))
        self.assertNotEqual(p.returncode, 0)
        self.assertNotIn("failures =", p.stdout)

    def test_missing_parameter_gives_no_verdict(self):
        with open(PARAMS) as f:
            text = re.sub(r"(?m)^pkdet_delta\s*=.*$", "", f.read())
        path = os.path.join(self.tmp, "miss.txt")
        with open(path, "w") as f:
            f.write(text)
        p = self.run_runner("--params", path, "--case", "search_1m")
        self.assertNotEqual(p.returncode, 0)
        self.assertIn("no verdict", p.stdout)
        self.assertNotIn("failures =", p.stdout)


if __name__ == "__main__":
    unittest.main()
