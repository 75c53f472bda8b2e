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


class Whole(unittest.TestCase):
    def test_missing_run_folder_fails(self):
        with tempfile.TemporaryDirectory() as d:
            rc = ds.main(["datasheet.py", "--run", os.path.join(d, "none"),
                          "--out", os.path.join(d, "ds.md")])
            self.assertEqual(rc, 1)
            self.assertFalse(os.path.exists(os.path.join(d, "ds.md")))


if __name__ == "__main__":
    unittest.main()
