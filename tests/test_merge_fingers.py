#!/usr/bin/env python3
"""Known answers of the finger merge (layout/merge_fingers.py): python3 tests/test_merge_fingers.py"""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_fingers  # noqa: E402


def merged(name):
    with open(os.path.join(CASES, name)) as handle:
        return merge_fingers.merge(handle.read())


def fields(line):
    tokens = line.split()
    return tokens[1:5], tokens[5], {k: float(v) for k, v in (t.split("=") for t in tokens[6:])}


class Merge(unittest.TestCase):
    def setUp(self):
        self.text, self.count_in, self.count_out = merged("merge_fingers.spice")
        self.lines = self.text.splitlines()

    def devices(self):
        return [fields(l) for l in self.lines if l.startswith("Xm")]

    def test_three_fingers_one_device(self):
        # X0..X2 share gate in, bulk vdd and the pair {out, vdd}; X3 has its own gate.
        devices = self.devices()
        self.assertEqual(len(devices), 2)
        terminals, model, values = devices[0]
        self.assertEqual(terminals, ["out", "in", "vdd", "vdd"])
        self.assertEqual(model, "sky130_fd_pr__pfet_01v8")
        self.assertEqual(values["nf"], 3)
        self.assertAlmostEqual(values["w"], 12.0)
        self.assertAlmostEqual(values["l"], 0.5)
        self.assertEqual(devices[1][0], ["out", "bias", "vdd", "vdd"])
        self.assertEqual(devices[1][2]["nf"], 1)

    def test_swapped_finger_adds_to_the_right_side(self):
        # X1 is drawn vdd-to-out: its as (0.50) is on out, the merged device's drain.
        values = self.devices()[0][2]
        self.assertAlmostEqual(values["ad"], 0.58 + 0.50 + 0.10)
        self.assertAlmostEqual(values["as"], 0.30 + 0.20 + 0.40)
        self.assertAlmostEqual(values["pd"], 4.29 + 3.00 + 1.00)
        self.assertAlmostEqual(values["ps"], 2.10 + 1.50 + 2.00)

    def test_capacitances_summed_in_both_orders(self):
        caps = {tuple(sorted(l.split()[1:3])): float(l.split()[3])
                for l in self.lines if l.startswith("Cm")}
        self.assertEqual(len(caps), 2)
        self.assertAlmostEqual(caps[("out", "vss")], 4.0e-15)
        self.assertAlmostEqual(caps[("in", "vss")], 0.7e-15)

    def test_mim_kept_and_counts(self):
        self.assertIn("X4 out vss sky130_fd_pr__cap_mim_m3_1 l=5 w=6", self.lines)
        self.assertEqual((self.count_in, self.count_out), (8, 5))
        self.assertEqual(self.lines[-1], ".ends")


class Numbers(unittest.TestCase):
    def test_scale_letters(self):
        # Magic writes a perimeter over 1000 um as 3.16068k.
        self.assertAlmostEqual(merge_fingers.number("3.16068k"), 3160.68)
        self.assertAlmostEqual(merge_fingers.number("4.29"), 4.29)
        self.assertAlmostEqual(merge_fingers.number("2f"), 2e-15)
        values = merge_fingers.parameters(["ps=3.16068k", "w=12"], "X8")
        self.assertAlmostEqual(values["ps"], 3160.68)
        self.assertAlmostEqual(values["w"], 12.0)

    def test_garbled_scale(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.parameters(["ps=3.1x6k"], "X8")


class Scaled(unittest.TestCase):
    def test_kilo_perimeter(self):
        text, _, _ = merged("merge_scaled.spice")
        devices = [fields(l) for l in text.splitlines() if l.startswith("Xm")]
        self.assertEqual(len(devices), 1)
        values = devices[0][2]
        self.assertEqual(values["nf"], 2)
        self.assertAlmostEqual(values["ps"], 4048.76)
        self.assertAlmostEqual(values["as"], 546.87)


class Refusals(unittest.TestCase):
    def test_garbled_width(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merged("merge_garbled.spice")

    def test_cut_off(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merged("merge_no_ends.spice")

    def test_missing_area(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merged("merge_no_area.spice")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            run = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"),
                                  os.path.join(tmp, "none.spice"), os.path.join(tmp, "out.spice")],
                                 capture_output=True, text=True)
            self.assertEqual(run.returncode, 1)
            self.assertFalse(os.path.exists(os.path.join(tmp, "out.spice")))


if __name__ == "__main__":
    unittest.main()
