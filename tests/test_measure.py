# ==============================================================================
# test_measure.py: known answers for the bench figures
# ==============================================================================

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bench  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9


def sampled(shape, stop=200 * NS, step=0.05 * NS):
    time = [k * step for k in range(int(round(stop / step)) + 1)]
    return time, [shape(t) for t in time]


def dip(t, start, depth, width):
    """Triangle of the given signed depth, starting at start."""
    if start <= t <= start + width:
        return depth * (1 - abs(2 * (t - start) / width - 1))
    return 0.0


class FirstDroop(unittest.TestCase):

    def test_known_dip(self):
        time, rail = sampled(lambda t: 1.8 + dip(t, 52 * NS, -0.040, 4 * NS))
        self.assertAlmostEqual(measure.first_droop(time, rail, 50 * NS), 0.040, places=6)

    def test_larger_rise_wins(self):
        time, rail = sampled(lambda t: 1.8 + dip(t, 51 * NS, -0.020, 2 * NS) + dip(t, 55 * NS, 0.030, 2 * NS))
        self.assertAlmostEqual(measure.first_droop(time, rail, 50 * NS), 0.030, places=6)

    def test_larger_dip_wins(self):
        time, rail = sampled(lambda t: 1.8 + dip(t, 51 * NS, 0.020, 2 * NS) + dip(t, 55 * NS, -0.030, 2 * NS))
        self.assertAlmostEqual(measure.first_droop(time, rail, 50 * NS), 0.030, places=6)

    def test_excursion_after_window_is_ignored(self):
        time, rail = sampled(lambda t: 1.8 + dip(t, 52 * NS, -0.010, 2 * NS) + dip(t, 70 * NS, -0.050, 2 * NS))
        self.assertAlmostEqual(measure.first_droop(time, rail, 50 * NS), 0.010, places=6)

    def test_edge_too_early_fails(self):
        time, rail = sampled(lambda t: 1.8)
        with self.assertRaises(measure.MeasureError):
            measure.first_droop(time, rail, 10 * NS)

    def test_point_of_larger_dip(self):
        time, rail = sampled(lambda t: 1.8 + dip(t, 51 * NS, 0.020, 2 * NS) + dip(t, 55 * NS, -0.030, 2 * NS))
        level, instant, value = measure.first_droop_point(time, rail, 50 * NS)
        self.assertAlmostEqual(level, 1.8, places=9)
        self.assertAlmostEqual(instant, 56 * NS, delta=0.01 * NS)
        self.assertAlmostEqual(value, 1.77, places=6)

    def test_point_of_larger_rise(self):
        time, rail = sampled(lambda t: 1.8 + dip(t, 51 * NS, -0.020, 2 * NS) + dip(t, 55 * NS, 0.030, 2 * NS))
        _, instant, value = measure.first_droop_point(time, rail, 50 * NS)
        self.assertAlmostEqual(instant, 56 * NS, delta=0.01 * NS)
        self.assertAlmostEqual(value, 1.83, places=6)


class SecondDroop(unittest.TestCase):

    def test_known_dip_below_steady_level(self):
        time, rail = sampled(lambda t: 1.794 + dip(t, 100 * NS, -0.025, 20 * NS))
        self.assertAlmostEqual(measure.second_droop(time, rail, 60 * NS), 0.025, places=6)

    def test_dip_before_fall_is_ignored(self):
        time, rail = sampled(lambda t: 1.794 + dip(t, 20 * NS, -0.060, 10 * NS) + dip(t, 100 * NS, -0.015, 20 * NS))
        self.assertAlmostEqual(measure.second_droop(time, rail, 60 * NS), 0.015, places=6)


class Excursion(unittest.TestCase):

    def test_ring_after_first_window_counts(self):
        time, rail = sampled(lambda t: 1.8 + dip(t, 52 * NS, -0.010, 2 * NS) + dip(t, 70 * NS, -0.050, 2 * NS))
        self.assertAlmostEqual(measure.excursion(time, rail, 50 * NS, 100 * NS), 0.050, places=6)

    def test_larger_rise_wins(self):
        time, rail = sampled(lambda t: 1.8 + dip(t, 52 * NS, -0.020, 2 * NS) + dip(t, 70 * NS, 0.035, 2 * NS))
        self.assertAlmostEqual(measure.excursion(time, rail, 50 * NS, 100 * NS), 0.035, places=6)

    def test_larger_dip_wins(self):
        time, rail = sampled(lambda t: 1.8 + dip(t, 52 * NS, 0.020, 2 * NS) + dip(t, 70 * NS, -0.035, 2 * NS))
        self.assertAlmostEqual(measure.excursion(time, rail, 50 * NS, 100 * NS), 0.035, places=6)

    def test_after_stop_is_ignored(self):
        time, rail = sampled(lambda t: 1.8 + dip(t, 52 * NS, -0.010, 2 * NS) + dip(t, 120 * NS, -0.050, 2 * NS))
        self.assertAlmostEqual(measure.excursion(time, rail, 50 * NS, 100 * NS), 0.010, places=6)

    def test_edge_too_early_fails(self):
        time, rail = sampled(lambda t: 1.8)
        with self.assertRaises(measure.MeasureError):
            measure.excursion(time, rail, 10 * NS, 100 * NS)


class RampEnd(unittest.TestCase):

    def test_linear_ramp(self):
        # 50 mA held to 60 ns, then down to zero at 160 ns: 2% of peak at 158 ns
        time, current = sampled(lambda t: 0.05 * min(1.0, max(0.0, (160 * NS - t) / (100 * NS))) if t > 10 * NS else 0.0)
        self.assertAlmostEqual(measure.ramp_end(time, current, 60 * NS), 158 * NS, delta=0.01 * NS)

    def test_no_current_fails(self):
        time, current = sampled(lambda t: 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.ramp_end(time, current, 60 * NS)

    def test_current_that_stays_fails(self):
        time, current = sampled(lambda t: 0.05 if t > 10 * NS else 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.ramp_end(time, current, 60 * NS)


class EdgeToHalf(unittest.TestCase):

    def test_linear_rise(self):
        # 0 at 50.4 ns to 40 mA at 51.4 ns, so half at 50.9 ns
        time, current = sampled(lambda t: 0.040 * min(max((t - 50.4 * NS) / NS, 0), 1))
        self.assertAlmostEqual(measure.edge_to_half(time, current, 50 * NS, 60 * NS) / NS, 0.9, places=4)

    def test_peak_after_fall_is_ignored(self):
        def current(t):
            return 0.040 * min(max((t - 51 * NS) / NS, 0), 1) + (0.1 if t > 65 * NS else 0)
        time, values = sampled(current)
        self.assertAlmostEqual(measure.edge_to_half(time, values, 50 * NS, 60 * NS) / NS, 1.5, places=4)

    def test_no_current_fails(self):
        time, current = sampled(lambda t: 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.edge_to_half(time, current, 50 * NS, 60 * NS)


class Charge(unittest.TestCase):

    def test_pulse_above_idle(self):
        # 20 uA idle, 48 mA for 10 ns with 0.1 ns edges: 0.48 nC
        def ramp(t, start):
            return min(max((t - start) / (0.1 * NS), 0), 1)
        time, current = sampled(lambda t: 20e-6 + 0.048 * (ramp(t, 51 * NS) - ramp(t, 61 * NS)))
        self.assertAlmostEqual(measure.charge_above_idle(time, current, 50 * NS, 200 * NS) * 1e9, 0.48, places=3)


class Crossing(unittest.TestCase):

    def test_rise_and_fall(self):
        time, values = sampled(lambda t: dip(t, 10 * NS, 1.0, 10 * NS))
        self.assertAlmostEqual(measure.crossing(time, values, 0.5, rising=True) / NS, 12.5, places=4)
        self.assertAlmostEqual(measure.crossing(time, values, 0.5, rising=False) / NS, 17.5, places=4)

    def test_missing_event_fails(self):
        time, values = sampled(lambda t: 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.crossing(time, values, 0.5)


class Reading(unittest.TestCase):

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(CASES / "no_such_file.txt", ["rail", "current"])

    def test_garbled_number_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(CASES / "wrdata_garbled.txt", ["rail", "current"])

    def test_short_row_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(CASES / "wrdata_short_row.txt", ["rail", "current"])


if __name__ == "__main__":
    unittest.main()


class Trim(unittest.TestCase):
    """The tester's search on a made-up current of each code."""

    @staticmethod
    def linear(offset):
        return lambda code: (1.0 * code + offset) * 1e-3

    def test_code_at_or_below_target(self):
        # 48 mA x 1.05 = 50.4 mA: code 50 is out of range, so 31 at 31.2 mA
        code, current, step = bench.trim(self.linear(0.2))
        self.assertEqual((code, round(current * 1e3, 6), round(step * 1e3, 6)), (31, 31.2, 1.0))

    def test_nearest_of_two_codes(self):
        # codes 12 and 13 give 50.1 and 51.1 mA against 50.4 mA: 12 is nearer
        code, _, _ = bench.trim(lambda code: (38.1 + code) * 1e-3)
        self.assertEqual(code, 12)

    def test_next_code_up_when_nearer(self):
        # codes 12 and 13 give 49.8 and 50.8 mA against 50.4 mA: 13 is nearer
        code, current, step = bench.trim(lambda code: (37.8 + code) * 1e-3)
        self.assertEqual(code, 13)
        self.assertAlmostEqual(current, 50.8e-3, places=9)
        self.assertAlmostEqual(step, 1.0e-3, places=9)

    def test_code_zero_step_from_code_one(self):
        code, _, step = bench.trim(lambda code: (60.0 + 2.0 * code) * 1e-3)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(step, 2.0e-3, places=9)
