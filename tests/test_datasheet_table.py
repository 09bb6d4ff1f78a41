#!/usr/bin/env python3
"""Known answers of the datasheet table's worst pick (doc/datasheet_table.py)."""

import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import datasheet_table  # noqa: E402


class Worst(unittest.TestCase):
    def test_min_row_both_orders(self):
        spec = {"min": 1.2}
        self.assertEqual(datasheet_table.worst_of(spec, [("tt", 2.0), ("ss_hot", 1.4)]), "ss_hot")
        self.assertEqual(datasheet_table.worst_of(spec, [("ss_hot", 1.4), ("tt", 2.0)]), "ss_hot")

    def test_max_row_both_orders(self):
        spec = {"max": 20}
        self.assertEqual(datasheet_table.worst_of(spec, [("tt", 7.0), ("ff_hot", 12.0)]), "ff_hot")
        self.assertEqual(datasheet_table.worst_of(spec, [("ff_hot", 12.0), ("tt", 7.0)]), "ff_hot")

    def test_band_row_picks_the_nearest_edge(self):
        spec = {"min": 0.4, "max": 0.9}
        self.assertEqual(datasheet_table.worst_of(spec, [("a", 0.6), ("b", 0.85)]), "b")
        self.assertEqual(datasheet_table.worst_of(spec, [("b", 0.45), ("a", 0.6)]), "b")

    def test_missing_run_fails(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "doc", "datasheet_table.py"),
                                 os.path.join(ROOT, "tests", "cases", "no_such_run")],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main(verbosity=1)
