"""Tests of tools/datasheet.py's readings: values.csv and table.md of a sign-off run, the supply
current lines of chain_1m's command.log and report.json, on small files typed into
tests/cases/datasheet/ with known answers; the worst of unequal values in both orders; missing and
garbled input, which must fail or be printed as missing, never as a zero."""
import json
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet as ds  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


class Values(unittest.TestCase):
    def setUp(self):
        self.v = ds.read_values(case("values.csv"))

    def test_known_values(self):
        self.assertEqual(self.v["thd_1m"]["ss_cold"], (-49.12, "dBc", "schematic"))
        self.assertEqual(sorted(self.v["thd_1m"]), ["ff_hot", "ss_cold", "tt"])

    def test_row_at_one_corner_only(self):
        self.assertEqual(list(self.v["idd_1m"]), ["tt"])
        row = {"name": "idd_1m", "max": 380, "corners": ["tt"]}
        self.assertEqual([ds.cell(row, self.v["idd_1m"], k) for k in ds.CORNERS], ["280.8", "-", "-"])

    def test_corner_without_figure_is_no_value(self):
        # amp_1m applies at every corner; ss_cold has no line: "no value", never a blank or 0
        row = {"name": "amp_1m", "min": 80, "max": 130}
        self.assertEqual([ds.cell(row, self.v["amp_1m"], k) for k in ds.CORNERS],
                         ["114.1", "no value", "**79.5**"])

    def test_seeds_range_and_misses(self):
        row = {"name": "ota_hd2", "max": -60, "samples": 3}
        self.assertEqual(ds.cell(row, self.v["ota_hd2"], "tt"),
                         "3 seeds: -62.5 .. -46; **1 outside**; 1 no value")
        self.assertEqual(ds.cell(row, self.v["ota_hd2"], "ss_cold"), "-")

    def test_missing_file_fails(self):
        with self.assertRaises(ds.DatasheetError):
            ds.read_values(case("no_such_values.csv"))

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(ds.DatasheetError, "not a number"):
            ds.read_values(case("values_garbled.csv"))

    def test_row_twice_at_a_corner_fails(self):
        with self.assertRaisesRegex(ds.DatasheetError, "twice"):
            ds.read_values(case("values_twice.csv"))

    def test_wrong_header_fails(self):
        with self.assertRaisesRegex(ds.DatasheetError, "header"):
            ds.read_values(case("table.md"))


class Worst(unittest.TestCase):
    def test_max_limit_both_orders(self):
        a, b = (-52.19, "tt"), (-49.12, "ss_cold")
        self.assertEqual(ds.worst([a, b], hi=-42), b)
        self.assertEqual(ds.worst([b, a], hi=-42), b)

    def test_min_limit_both_orders(self):
        a, b = (58.9, "tt"), (66.3, "ss_cold")
        self.assertEqual(ds.worst([a, b], lo=55), a)
        self.assertEqual(ds.worst([b, a], lo=55), a)

    def test_window_takes_the_nearer_edge(self):
        lo, hi = (82.0, "ff_hot"), (120.0, "tt")   # 2 above 80, 10 under 130
        self.assertEqual(ds.worst([lo, hi], lo=80, hi=130), lo)
        self.assertEqual(ds.worst([hi, lo], lo=80, hi=130), lo)
        out = (131.0, "ss_cold")
        self.assertEqual(ds.worst([lo, out], lo=80, hi=130), out)

    def test_nothing_to_judge_fails(self):
        with self.assertRaises(ds.DatasheetError):
            ds.worst([], hi=-42)
        with self.assertRaises(ds.DatasheetError):
            ds.worst([(1.0, "tt")])


class Table(unittest.TestCase):
    def test_statuses(self):
        t = ds.read_table(case("table.md"))
        self.assertEqual(t["THD at 1 MHz, reference code (transistors)"], "met on the schematic")
        self.assertEqual(t["Output amplitude at 1 MHz | peak differential"], "missed on the schematic")
        self.assertEqual(len(t), 3)

    def test_missing_file_fails(self):
        with self.assertRaises(ds.DatasheetError):
            ds.read_table(case("no_table.md"))

    def test_not_a_table_fails(self):
        with self.assertRaisesRegex(ds.DatasheetError, "header"):
            ds.read_table(case("values.csv"))


class Idd(unittest.TestCase):
    def test_known_values(self):
        got = ds.read_idd(case("idd_full.log"))
        self.assertEqual(got, {"bias": 20.03, "osc": 30.61, "dac": 7.95, "filt": 208.76,
                               "pkd": 13.42, "buf": 0.0, "total": 280.77})

    def test_missing_line_is_none(self):
        got = ds.read_idd(case("idd_no_dac.log"))
        self.assertIsNone(got["dac"])
        self.assertEqual(got["filt"], 208.76)

    def test_missing_log_is_all_none(self):
        got = ds.read_idd(case("no_such.log"))
        self.assertTrue(all(v is None for v in got.values()))

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(ds.DatasheetError, "not a number"):
            ds.read_idd(case("idd_garbled.log"))

    def test_section_prints_missing_not_zero(self):
        with tempfile.TemporaryDirectory() as run:
            for k, log in (("tt", "idd_full.log"), ("ss_cold", "idd_no_dac.log")):
                os.makedirs(os.path.join(run, "spec", "chain_1m", k))
                shutil.copy(case(log), os.path.join(run, "spec", "chain_1m", k, "command.log"))
            text = "\n".join(ds.idd_section(run, "test run"))
        dac = next(ln for ln in text.splitlines() if ln.startswith("| dac6 (VDD_DAC) |"))
        self.assertEqual(dac, "| dac6 (VDD_DAC) | 7.95 | missing | missing | uA |")
        self.assertIn("dac at ss_cold", text)
        self.assertIn("at ff_hot", text)


class Report(unittest.TestCase):
    GOOD = {"version": "1.6c", "verdict": "OPEN", "release": False, "not_run": [],
            "checks": {"spec": {"items": [{"name": "thd_1m", "status": "pass", "text": "-49.12 dBc"}]}}}

    def write(self, d, rep):
        p = os.path.join(d, "report.json")
        with open(p, "w") as f:
            f.write(rep if isinstance(rep, str) else json.dumps(rep))
        return p

    def test_known(self):
        with tempfile.TemporaryDirectory() as d:
            r = ds.read_report(self.write(d, self.GOOD))
        self.assertEqual((r["verdict"], r["items"]["thd_1m"]["status"]), ("OPEN", "pass"))

    def test_missing_key_fails(self):
        for drop in ("verdict", "checks"):
            bad = {k: v for k, v in self.GOOD.items() if k != drop}
            with tempfile.TemporaryDirectory() as d, self.assertRaisesRegex(ds.DatasheetError, "no key"):
                ds.read_report(self.write(d, bad))

    def test_item_without_text_fails(self):
        bad = json.loads(json.dumps(self.GOOD))
        del bad["checks"]["spec"]["items"][0]["text"]
        with tempfile.TemporaryDirectory() as d, self.assertRaises(ds.DatasheetError):
            ds.read_report(self.write(d, bad))

    def test_garbled_and_missing_fail(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaisesRegex(ds.DatasheetError, "not JSON"):
                ds.read_report(self.write(d, "{verdict: OPEN"))
            with self.assertRaises(ds.DatasheetError):
                ds.read_report(os.path.join(d, "none.json"))


class Labels(unittest.TestCase):
    def test_extracted_biquad_from_cells_spice(self):
        with tempfile.TemporaryDirectory() as run:
            for bench, first in (("chain_1m", "* biquad2, extracted by Magic\n"), ("osc_span", "* bias\n")):
                os.makedirs(os.path.join(run, "spec", bench, "tt"))
                with open(os.path.join(run, "spec", bench, "tt", "cells.spice"), "w") as f:
                    f.write("* cells\n" + first + ".subckt x a b\n.ends\n")
            self.assertEqual(ds.bench_netlist(run, "chain_1m", "schematic"), "schematic, biquad 2 extracted")
            self.assertEqual(ds.bench_netlist(run, "osc_span", "schematic"), "schematic")
            self.assertEqual(ds.bench_netlist(run, "whole", "schematic"), "schematic")

    def test_png_description(self):
        def chunk(kind, body):
            return len(body).to_bytes(4, "big") + kind + body + b"\0\0\0\0"
        sig = b"\x89PNG\r\n\x1a\n"
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "a.png")
            with open(p, "wb") as f:
                f.write(sig + chunk(b"IHDR", bytes(13)) + chunk(b"tEXt", b"Software\0x") +
                        chunk(b"tEXt", b"Description\0run at commit abc1234") + chunk(b"IEND", b""))
            self.assertEqual(ds.png_description(p), "run at commit abc1234")
            with open(p, "wb") as f:
                f.write(sig + chunk(b"IHDR", bytes(13)) + chunk(b"IEND", b""))
            self.assertIsNone(ds.png_description(p))
            self.assertIsNone(ds.png_description(os.path.join(d, "none.png")))


def chain_log(**figs):
    """A command.log of benches/chain.py with these figures (name = number lines)."""
    return "".join(f"{k} = {v}\n" for k, v in figs.items())


CAL_100K = chain_log(itun_ua=0.19, f_osc_khz=100.2, ref_code=9, f0_ref_khz=100.5, f0_c27_khz=140.0,
                     f0_c27_over_fosc=1.397, thd_dbc=-50.5, hd2_dbc=-61.0, hd3_dbc=-51.0, amp_mv=90.0,
                     f_out_khz=99.9, cpu_s=301.5)
MID_100K = chain_log(itun_ua=0.19, f_osc_khz=100.2, ref_code=9, f0_ref_khz=100.5, f0_c27_khz=140.0,
                     f0_c27_over_fosc=1.397, code=32, f0_code_khz=150.0, f0_code_over_fosc=1.497,
                     thd_dbc=-40.25, hd2_dbc=-55.0, hd3_dbc=-41.0, amp_mv=40.0, f_out_khz=99.8, cpu_s=288.0)


def make_run(top, name, bench, log, stamp="abc1234 with uncommitted changes"):
    """A `signoff sim --out TOP/NAME` folder holding BENCH at tt, and its stamp; returns its path."""
    d = os.path.join(top, name)
    folder = os.path.join(d, "spec", bench, "tt")
    os.makedirs(folder)
    with open(os.path.join(folder, "command.log"), "w") as f:
        f.write(log)
    with open(os.path.join(folder, "command.log.cmd"), "w") as f:
        f.write(f"cd /x && bash -e -o pipefail -c 'python3 benches/chain.py {bench}'\n")
    if stamp is not None:
        with open(d + ".commit", "w") as f:
            f.write(stamp + "\n")
    return d


def table_row(lines, name):
    return next(ln for ln in lines if ln.startswith(f"| {name} |"))


class RangeRuns(unittest.TestCase):
    """THD at mid-code and after calibration: the datasheet runs read from --runs folders."""

    def test_known_figures_in_their_columns(self):
        # unequal figures at the two codes: a swap of the columns or of THD and amplitude shows
        with tempfile.TemporaryDirectory() as d:
            runs = ds.read_runs([make_run(d, "a", "chain_100k", CAL_100K),
                                 make_run(d, "b", "chain_100k_c32", MID_100K)])
            lines, missing = ds.range_section(runs, "the --runs folders")
        self.assertEqual(table_row(lines, "100 kHz"), "| 100 kHz | -40.25 | 40.0 | reference, 9 | -50.50 | 90.0 |")
        self.assertEqual(runs["chain_100k_c32"]["figs"]["ref_code"], 9)
        self.assertIn("abc1234 with uncommitted changes", runs["chain_100k"]["run"])
        self.assertEqual(runs["chain_100k"]["command"], "python3 benches/chain.py chain_100k")
        src = next(ln for ln in lines if ln.startswith("- 100 kHz, mid-code 32:"))
        self.assertIn("HD2 / HD3 -55.0 / -41.0 dBc; reference code 9, not held", src)

    def test_both_orders_of_folders(self):
        with tempfile.TemporaryDirectory() as d:
            a = make_run(d, "a", "chain_100k", CAL_100K)
            b = make_run(d, "b", "chain_100k_c32", MID_100K)
            one = ds.range_section(ds.read_runs([a, b]), "x")[0]
            two = ds.range_section(ds.read_runs([b, a]), "x")[0]
        self.assertEqual(table_row(one, "100 kHz"), table_row(two, "100 kHz"))

    def test_missing_run_is_not_run(self):
        with tempfile.TemporaryDirectory() as d:
            runs = ds.read_runs([make_run(d, "a", "chain_100k", CAL_100K)])
            lines, missing = ds.range_section(runs, "the --runs folders")
        self.assertEqual(table_row(lines, "100 kHz"), "| 100 kHz | not run | not run | reference, 9 | -50.50 | 90.0 |")
        self.assertEqual(table_row(lines, "500 kHz"), "| 500 kHz | " + " | ".join(["not run"] * 5) + " |")
        self.assertIn("chain_500k_c32", missing)
        self.assertNotIn("chain_100k", missing)
        self.assertTrue(any(ln.startswith("Not run: ") and "chain_500k" in ln for ln in lines))

    def test_missing_figure_is_no_value(self):
        log = "".join(ln + "\n" for ln in CAL_100K.splitlines() if not ln.startswith("thd_dbc"))
        with tempfile.TemporaryDirectory() as d:
            lines, _ = ds.range_section(ds.read_runs([make_run(d, "a", "chain_100k", log)]), "x")
        self.assertEqual(table_row(lines, "100 kHz"), "| 100 kHz | not run | not run | reference, 9 | no value | 90.0 |")

    def test_garbled_figure_fails(self):
        with tempfile.TemporaryDirectory() as d:
            a = make_run(d, "a", "chain_100k", CAL_100K.replace("thd_dbc = -50.5", "thd_dbc = -50.5x"))
            with self.assertRaisesRegex(ds.DatasheetError, "not a number"):
                ds.read_runs([a])

    def test_missing_folder_and_stamp_fail(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaisesRegex(ds.DatasheetError, "no run folder"):
                ds.read_runs([os.path.join(d, "none")])
            with self.assertRaisesRegex(ds.DatasheetError, "no stamp"):
                ds.read_runs([make_run(d, "a", "chain_100k", CAL_100K, stamp=None)])
            os.makedirs(os.path.join(d, "empty", "spec"))
            with self.assertRaisesRegex(ds.DatasheetError, "holds no run"):
                ds.read_runs([os.path.join(d, "empty")])
            with self.assertRaisesRegex(ds.DatasheetError, "no command.log"):
                b = make_run(d, "b", "chain_500k", CAL_100K)
                os.remove(os.path.join(b, "spec", "chain_500k", "tt", "command.log"))
                ds.read_runs([b])

    def test_wrong_code_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaisesRegex(ds.DatasheetError, "code = 31"):
                ds.read_runs([make_run(d, "a", "chain_1m_c32", MID_100K.replace("code = 32", "code = 31"))])
            with self.assertRaisesRegex(ds.DatasheetError, "no code line"):
                ds.read_runs([make_run(d, "b", "chain_200k_c32", CAL_100K)])
            with self.assertRaisesRegex(ds.DatasheetError, "reference code"):
                ds.read_runs([make_run(d, "c", "chain_500k", MID_100K)])

    def test_bench_twice_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaisesRegex(ds.DatasheetError, "two folders"):
                ds.read_runs([make_run(d, "a", "chain_100k", CAL_100K), make_run(d, "b", "chain_100k", CAL_100K)])

    def test_sign_off_run_gives_200k_and_1m(self):
        with tempfile.TemporaryDirectory() as d:
            run = make_run(d, "run", "chain_200k", CAL_100K.replace("thd_dbc = -50.5", "thd_dbc = -52.63"))
            runs = ds.read_runs([make_run(d, "a", "chain_100k", CAL_100K)])
            got, where = ds.range_entries(run, "sign-off run at commit abc", runs, os.path.join(d, "none.md"))
            self.assertEqual(got["chain_200k"]["figs"]["thd_dbc"], -52.63)
            self.assertEqual(got["chain_200k"]["run"], "sign-off run at commit abc")
            self.assertNotIn("chain_1m", got)
            # without --runs and without the record: only the sign-off run's two
            got, where = ds.range_entries(run, "s", None, os.path.join(d, "none.md"))
            self.assertEqual(sorted(got), ["chain_200k"])
            self.assertIn("which is missing", where)


class RangeRecord(unittest.TestCase):
    """docs/datasheet-runs.md: written from --runs, read back with the same figures."""

    def runs(self, d):
        return ds.read_runs([make_run(d, "a", "chain_100k", CAL_100K), make_run(d, "b", "chain_100k_c32", MID_100K)])

    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as d:
            runs = self.runs(d)
            p = os.path.join(d, "rec.md")
            with open(p, "w") as f:
                f.write(ds.record_text(runs, ["a", "b"]))
            back = ds.read_record(p)
        self.assertEqual(sorted(back), ["chain_100k", "chain_100k_c32"])
        for b in back:
            self.assertEqual(back[b]["figs"], runs[b]["figs"])
            self.assertEqual(back[b]["run"], runs[b]["run"])
            self.assertEqual(back[b]["command"], runs[b]["command"])
        self.assertEqual(ds.range_section(back, "x")[0], ds.range_section(runs, "x")[0])

    def test_missing_record_is_none(self):
        self.assertIsNone(ds.read_record(case("no_such_record.md")))

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as d:
            text = ds.record_text(self.runs(d), ["a", "b"])
            p = os.path.join(d, "rec.md")
            for bad, msg in ((text.replace("| -50.5 |", "| -50.5x |"), "not a number"),
                             (text.replace("| chain_100k_c32 |", "| chain_100k_c31 |"), "unknown bench"),
                             (text.replace("| 32 |", "| 31 |"), "with code"),
                             (text.replace(ds.RECORD_HEAD, "| bench | code |"), "no table"),
                             (text.replace("| tt |", "| tt | extra |", 1), "cells")):
                with open(p, "w") as f:
                    f.write(bad)
                with self.assertRaisesRegex(ds.DatasheetError, msg):
                    ds.read_record(p)


class EarlierDesign(unittest.TestCase):
    """A section whose figures come from a run of an earlier design says so at its head, with the
    present figure; a run of a later tree gets no such sentence."""

    def test_commits_named_by_the_labels(self):
        self.assertEqual(ds.earlier_commits(["sign-off run at commit e56524f, 2026-12-23 19:27 UTC"]),
                         ["e56524f"])
        # both, in EARLIER_RUNS' order whatever the labels' order; a full hash names its short one
        for labels in (["signoff sim at tt, 7e8dce8 with uncommitted changes", "run at e56524f0123"],
                       ["run at e56524f0123", "signoff sim at tt, 7e8dce8 with uncommitted changes"]):
            self.assertEqual(ds.earlier_commits(labels), ["7e8dce8", "e56524f"])
        # a later commit, a hash that only contains one, a date: none
        self.assertEqual(ds.earlier_commits(["sign-off run at commit 351690c, 2026-12-25 10:00 UTC",
                                             "run at 0e56524f", "tree of 2026-12-23"]), [])
        self.assertEqual(ds.earlier_commits([]), [])

    def test_sections_of_an_earlier_run(self):
        with tempfile.TemporaryDirectory() as run:
            old, new = "sign-off run at commit e56524f, 2026-12-23 19:27 UTC", "sign-off run at commit 351690c, x"
            for section, present in ((lambda lab: ds.idd_section(run, lab), ds.PRESENT_IDD),
                                     (lambda lab: ds.thd_section(run, {}, lab), ds.PRESENT_CODES)):
                text = "\n".join(section(old))
                self.assertIn("of the design at e56524f, before vi_conv's", text)
                self.assertIn(present, text)
                # the sentence at the head, before the section's own text
                self.assertLess(text.index("of the design at e56524f"), text.index(old))
                text = "\n".join(section(new))
                self.assertNotIn("of the design at", text)
                self.assertNotIn(present, text)
            # the mismatch sentence stands whatever the run
            self.assertIn("seed 7 gave -34.07 dBc", "\n".join(ds.thd_section(run, {}, new)))
        entry = {"figs": {k: None for k in ds.RANGE_FIGS}, "command": "c", "netlist": "n"}
        runs = {"chain_100k": dict(entry, run="signoff sim at tt, 7e8dce8 with uncommitted changes"),
                "chain_1m": dict(entry, run=old)}
        self.assertIn("of the design at 7e8dce8 and e56524f", "\n".join(ds.range_section(runs, "x")[0]))
        runs = {"chain_1m": dict(entry, run=new)}
        self.assertNotIn("of the design at", "\n".join(ds.range_section(runs, "x")[0]))


class Whole(unittest.TestCase):
    def test_missing_run_folder_fails(self):
        with tempfile.TemporaryDirectory() as d:
            rc = ds.main(["datasheet.py", "--run", os.path.join(d, "none"),
                          "--out", os.path.join(d, "ds.md")])
            self.assertEqual(rc, 1)
            self.assertFalse(os.path.exists(os.path.join(d, "ds.md")))


if __name__ == "__main__":
    unittest.main()


class SeededFromFolders(unittest.TestCase):
    """tools/datasheet.py figures_from_folders: a seeded row's figures from the runs' command.log."""
    def test_reads_each_sample_and_leaves_out_a_failed_one(self):
        import tempfile
        with tempfile.TemporaryDirectory() as run:
            for d, text in (("tt_sample_1", "code_error = 2\ncpu_s = 90\n"),
                            ("tt_sample_2", "model_search: no value\n"),
                            ("ss_cold_sample_1", "code_error_1m = 3\ncode_error = 1\n")):
                os.makedirs(os.path.join(run, "spec", "model_search", d))
                with open(os.path.join(run, "spec", "model_search", d, "command.log"), "w") as f:
                    f.write(text)
            r = {"name": "search", "figure": "model_search.code_error", "samples": 20, "max": 1}
            got = ds.figures_from_folders(run, r)
            self.assertEqual(got["tt sample 1"][0], 2.0)
            self.assertEqual(got["ss_cold sample 1"][0], 1.0)
            self.assertNotIn("tt sample 2", got)
            self.assertEqual(ds.figures_from_folders(run, dict(r, samples=0)), {})
