import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

# Values the case files were written with
GAIN, K3, TRACK_OFFSET = 1.05, 0.8, 1.2e-3
FOLLOWER_GAIN, FOLLOWER_OFFSET = 0.93, -2e-3
WEIGHTS = [0.6e-3, 1.21e-3, 2.45e-3, 4.9e-3, 9.7e-3, 19.6e-3, 39.4e-3, 78.5e-3]
DAC_OFFSET = 0.35e-3
PEDESTAL, TRACK_SETTLE, MEMORY = 1.5e-3, 0.02, 0.05  # settling 0.03 up, 0.01 down; memory 0.06 up, 0.04 down

LINE = ["v-sweep", "track", "hold", "out"]
WAVE = ["time", "v(phi)", "track", "hold", "out"]


def sloped(wave, slope):
    """The step wave with slope times each opening's tracked value added to its held value, as a
    pedestal that grows with the level would add it."""
    times, hold = wave["time"], list(wave["hold"])
    for index in range(6):
        nominal = model.FIRST_OPENING + index * model.PERIOD
        tracked = model.interpolate(times, wave["hold"], nominal - model.TRACK_LEAD)
        for row, time in enumerate(times):
            if nominal + 0.3e-9 < time < nominal + 4.9e-9:
                hold[row] += slope * tracked
    return wave | {"hold": hold}


def figures(name):
    text = (CASES / name).read_text()
    found = model.read_figures(text, [f"level{index}_mv" for index in range(4)], name)
    return [found[f"level{index}_mv"] for index in range(4)]


class Buffer(unittest.TestCase):
    def test_gain_and_compression(self):
        line = model.read_table(CASES / "modelbench_line_sweep.txt", LINE)
        gain, k3 = model.buffer_fit([x / 2 for x in line["v-sweep"]], line["track"])
        self.assertAlmostEqual(gain, GAIN, places=9)
        self.assertAlmostEqual(k3, K3, places=6)

    def test_inverted_transfer_keeps_its_sign(self):
        line = model.read_table(CASES / "modelbench_line_inverted.txt", LINE)
        gain, k3 = model.buffer_fit([x / 2 for x in line["v-sweep"]], line["track"])
        self.assertAlmostEqual(gain, -GAIN, places=9)
        self.assertAlmostEqual(k3, K3, places=6)

    def test_open_circuit_level_is_twice_the_pin_level(self):
        line = model.read_table(CASES / "modelbench_line_sweep.txt", LINE)
        values, _ = model.parameters(line, model.read_table(CASES / "modelbench_trim_sweep.txt", ["v-sweep", "track"]),
                                     model.read_table(CASES / "modelbench_step_wave.txt", ["time", "v(phi)", "track", "hold", "out"]), 1.8)
        self.assertAlmostEqual(values["buf_gain"], GAIN, places=9)

    def test_follower(self):
        line = model.read_table(CASES / "modelbench_line_sweep.txt", LINE)
        slope, offset = model.line_fit(line["hold"], line["out"])
        self.assertAlmostEqual(slope, FOLLOWER_GAIN, places=9)
        self.assertAlmostEqual(offset, FOLLOWER_OFFSET, places=12)


class Dac(unittest.TestCase):
    def test_weights_and_offset(self):
        trim = model.read_table(CASES / "modelbench_trim_sweep.txt", ["v-sweep", "track"])
        weights, mid_scale = model.dac_weights(trim["v-sweep"], trim["track"])
        for found, known in zip(weights, WEIGHTS):
            self.assertAlmostEqual(found, known, places=12)
        offset = mid_scale - model.dac_output(weights, model.RESET_CODE)
        self.assertAlmostEqual(offset, DAC_OFFSET, places=12)

    def test_mid_scale_output(self):
        # Code 128: bit 7 at +1/2, the others at -1/2.
        expected = (WEIGHTS[7] - sum(WEIGHTS[:7])) / 2
        self.assertAlmostEqual(model.dac_output(WEIGHTS, 128), expected, places=15)

    def test_missing_code_fails(self):
        trim = model.read_table(CASES / "modelbench_trim_missing.txt", ["v-sweep", "track"])
        with self.assertRaises(model.BenchError):
            model.dac_weights(trim["v-sweep"], trim["track"])


class Openings(unittest.TestCase):
    def test_pedestal_settling_and_memory(self):
        wave = model.read_table(CASES / "modelbench_step_wave.txt", ["time", "v(phi)", "track", "hold", "out"])
        steps = model.step_parameters(wave, 1.8, GAIN, K3)
        self.assertAlmostEqual(steps["pedestal"], PEDESTAL, places=12)
        self.assertAlmostEqual(steps["pedestal_slope"], 0.0, places=12)
        self.assertAlmostEqual(steps["track_settle"], TRACK_SETTLE, places=9)
        self.assertAlmostEqual(steps["memory"], MEMORY, places=9)

    def test_pedestal_slope(self):
        # A slope of either sign leaves the intercept, the settling and the memory as they were.
        wave = model.read_table(CASES / "modelbench_step_wave.txt", WAVE)
        for slope in (0.04, -0.04):
            steps = model.step_parameters(sloped(wave, slope), 1.8, GAIN, K3)
            self.assertAlmostEqual(steps["pedestal_slope"], slope, places=9)
            self.assertAlmostEqual(steps["pedestal"], PEDESTAL, places=12)
            self.assertAlmostEqual(steps["track_settle"], TRACK_SETTLE, places=9)
            self.assertAlmostEqual(steps["memory"], MEMORY, places=9)

    def test_pedestal_slope_reaches_the_parameters(self):
        line = model.read_table(CASES / "modelbench_line_sweep.txt", LINE)
        trim = model.read_table(CASES / "modelbench_trim_sweep.txt", ["v-sweep", "track"])
        wave = sloped(model.read_table(CASES / "modelbench_step_wave.txt", WAVE), 0.04)
        values, _ = model.parameters(line, trim, wave, 1.8)
        self.assertAlmostEqual(values["pedestal_slope"], 0.04, places=9)
        self.assertAlmostEqual(values["pedestal_mv"], 1e3 * PEDESTAL, places=9)

    def test_no_opening_fails(self):
        wave = model.read_table(CASES / "modelbench_step_wave.txt", ["time", "v(phi)", "track", "hold", "out"])
        wave["v(phi)"] = [1.8] * len(wave["time"])
        with self.assertRaises(model.BenchError):
            model.step_parameters(wave, 1.8, GAIN, K3)


class Comparison(unittest.TestCase):
    def test_worst_level_first(self):
        error = model.level_error(figures("modelbench_model_worst_first.txt"), figures("modelbench_transistor_worst_first.txt"))
        self.assertAlmostEqual(error, 4.0, places=9)

    def test_worst_level_last(self):
        error = model.level_error(figures("modelbench_model_worst_last.txt"), figures("modelbench_transistor_worst_last.txt"))
        self.assertAlmostEqual(error, 4.5, places=9)

    def test_either_order(self):
        error = model.level_error(figures("modelbench_transistor_worst_last.txt"), figures("modelbench_model_worst_last.txt"))
        self.assertAlmostEqual(error, 4.5, places=9)

    def test_three_levels_fail(self):
        with self.assertRaises(model.BenchError):
            model.level_error([1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0])


class BadInputs(unittest.TestCase):
    def test_missing_level(self):
        with self.assertRaises(model.BenchError):
            figures("modelbench_model_missing.txt")

    def test_garbled_level(self):
        with self.assertRaises(model.BenchError):
            figures("modelbench_model_garbled.txt")

    def test_garbled_sweep(self):
        with self.assertRaises(model.BenchError):
            model.read_table(CASES / "modelbench_line_garbled.txt", LINE)

    def test_missing_column(self):
        with self.assertRaises(model.BenchError):
            model.read_table(CASES / "modelbench_line_no_out.txt", LINE)

    def test_missing_file(self):
        with self.assertRaises(model.BenchError):
            model.read_table(CASES / "modelbench_absent.txt", LINE)

    def test_sweep_without_the_levels(self):
        with self.assertRaises(model.BenchError):
            model.buffer_fit([0.0, 0.1, 0.15], [0.0, 0.1, 0.15])


if __name__ == "__main__":
    unittest.main()
