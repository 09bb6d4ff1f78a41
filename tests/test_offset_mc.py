#!/usr/bin/env python3
"""Known answers of offset_mc's readings (benches/offset_mc.py): python3 tests/test_offset_mc.py"""

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import offset_mc  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


class Thresholds(unittest.TestCase):
    def test_known_thresholds(self):
        # Search 1 brackets +3.1 mV between 2.5 (low) and 3.7 (high); search 2, with the decision
        # inverted, brackets -2.9 mV between -3.5 (q = 1, below) and -2.3 (q = 0, above).
        rows = offset_mc.read_decisions(case("offset_mc_decisions.txt"))
        self.assertAlmostEqual(offset_mc.threshold(rows, 1), 3.1, places=9)
        self.assertAlmostEqual(offset_mc.threshold(rows, 2), -2.9, places=9)

    def test_swapped_sense_moves_the_threshold(self):
        # Reading search 2 with search 1's sense would bracket nothing or land elsewhere.
        rows = offset_mc.read_decisions(case("offset_mc_decisions.txt"))
        flipped = [(3 - s, st, c, out, q) for s, st, c, out, q in rows]
        self.assertNotAlmostEqual(offset_mc.threshold(flipped, 1), 3.1, places=3)

    def test_unbracketed_search_fails(self):
        rows = offset_mc.read_decisions(case("offset_mc_one_sided.txt"))
        with self.assertRaises(offset_mc.Failure):
            offset_mc.threshold(rows, 1)


class DacLine(unittest.TestCase):
    def test_nominal_dac(self):
        # Mid-scale: bit 7 (80 mV) on, bits 0 to 6 (79.375 mV) off: +0.3125 mV.
        self.assertAlmostEqual(offset_mc.nominal_dac_mv(128), 0.3125, places=9)
        self.assertAlmostEqual(offset_mc.nominal_dac_mv(255), 79.6875, places=9)
        self.assertAlmostEqual(offset_mc.nominal_dac_mv(0), -79.6875, places=9)

    def test_known_line(self):
        # out = -12 mV + 0.8 x d_nom(code): a factor of 2 or a sign shows in both figures.
        points = [(code, -12.0 + 0.8 * offset_mc.nominal_dac_mv(code)) for code in (1, 64, 96, 128, 200, 255)]
        offset, gain, rms = offset_mc.fit_line(points)
        self.assertAlmostEqual(offset, -12.0, places=9)
        self.assertAlmostEqual(gain, 0.8, places=9)
        self.assertAlmostEqual(rms, 0.0, places=9)

    def test_known_weights(self):
        # Bit 7 2 mV short of nominal (a mismatch at the mid-scale carry): the trial codes of two
        # searches that take different paths fix every weight, and the fit recovers them.
        truth = [0.8 * w for w in offset_mc.NOMINAL_W_MV]
        truth[7] -= 2.0
        out = lambda code: -5.0 + sum((((code >> i) & 1) - 0.5) * w for i, w in enumerate(truth))
        codes = [128, 129, 193, 161, 145, 153, 149, 151, 129, 65, 97, 113, 121, 125, 123]
        _, gain, _ = offset_mc.fit_line([(c, out(c)) for c in codes])
        offset, weights, rms = offset_mc.fit_weights([(c, out(c)) for c in codes], gain)
        self.assertAlmostEqual(offset, -5.0, delta=0.01)
        for got, want in zip(weights, truth):
            self.assertAlmostEqual(got, want, delta=0.01)
        self.assertLess(rms, 0.01)
        # The carry the line misses: 137 against 138 as the model will see them.
        predict = lambda code: offset + sum((((code >> i) & 1) - 0.5) * w for i, w in enumerate(weights))
        self.assertAlmostEqual(predict(137), out(137), delta=0.02)

    def test_open_weight_keeps_the_line(self):
        # Codes that never move bits 1 and 2 leave those weights at gain x nominal.
        out = lambda code: 1.0 + 0.9 * offset_mc.nominal_dac_mv(code)
        codes = [129, 193, 161, 145, 153, 128, 65, 97, 113, 121, 201, 137]
        offset, weights, _ = offset_mc.fit_weights([(c, out(c)) for c in codes], 0.9)
        self.assertAlmostEqual(weights[1], 0.9 * 1.25, delta=0.01)
        self.assertAlmostEqual(weights[2], 0.9 * 2.5, delta=0.01)
        self.assertAlmostEqual(offset, 1.0, delta=0.01)

    def test_one_code_fails(self):
        with self.assertRaises(offset_mc.Failure):
            offset_mc.fit_line([(128, 1.0), (128, 1.1), (128, 0.9)])


class Inputs(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(offset_mc.Failure):
            offset_mc.read_decisions(case("offset_mc_no_such_file.txt"))

    def test_garbled_line_fails(self):
        with self.assertRaises(offset_mc.Failure):
            offset_mc.read_decisions(case("offset_mc_garbled.txt"))

    def test_missing_step_fails(self):
        with self.assertRaises(offset_mc.Failure):
            offset_mc.read_decisions(case("offset_mc_short.txt"))

    def test_figures(self):
        found = offset_mc.figures("cal_us = 0.772\nnoise\nfinal_out_mv = -1.5e-1\n")
        self.assertEqual(found, {"cal_us": 0.772, "final_out_mv": -0.15})
        with self.assertRaises(offset_mc.Failure):
            offset_mc.need(found, "precal_out_mv", "the run")

    def test_parameters_carry_the_weights(self):
        weights = [0.8 * w for w in offset_mc.NOMINAL_W_MV]
        text = offset_mc.model_parameters(-12.0, weights, 3.1, -2.9)
        values = dict(line.split(" = ") for line in text.splitlines())
        self.assertEqual(float(values["buf_offset_mv"]), -12.0)
        self.assertEqual(float(values["dac_w7_mv"]), 0.8 * 80.0)
        self.assertEqual(float(values["dac_w0_mv"]), 0.8 * 0.625)
        self.assertEqual(float(values["comp_threshold0_mv"]), 3.1)
        self.assertEqual(float(values["comp_threshold1_mv"]), -2.9)
        self.assertEqual(len(values), 20)


if __name__ == "__main__":
    unittest.main(verbosity=1)
