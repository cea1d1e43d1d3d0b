# ==============================================================================
# test_model.py: known answers for the model and its bench figures
# ==============================================================================

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9


def sampled(shape, stop=200 * NS, step=0.01 * NS):
    time = [k * step for k in range(int(round(stop / step)) + 1)]
    return time, [shape(t) for t in time]


def linear(t, start, stop):
    return min(max((t - start) / (stop - start), 0.0), 1.0)


def run_model(parameters):
    with tempfile.TemporaryDirectory() as folder:
        return model.run_model(folder, "case", parameters, root=ROOT)


# ------------------------------------------------------------------------------
# SPICE sources
# ------------------------------------------------------------------------------

class SpiceNumber(unittest.TestCase):

    def test_scales(self):
        self.assertAlmostEqual(model.spice_number("1.5n"), 1.5e-9, places=20)
        self.assertAlmostEqual(model.spice_number("50m"), 0.05, places=15)
        self.assertAlmostEqual(model.spice_number("2.2MEG"), 2.2e6, places=6)
        self.assertAlmostEqual(model.spice_number("250"), 250.0, places=12)
        self.assertAlmostEqual(model.spice_number("-1e-3"), -1e-3, places=15)

    def test_garbled_fails(self):
        for text in ("1,5n", "l.5n", "1.5nH", "", "n"):
            with self.assertRaises(measure.MeasureError, msg=text):
                model.spice_number(text)


class Package(unittest.TestCase):

    def test_project_network(self):
        values = model.package_parameters(ROOT / "spice/package_network.spice")
        self.assertAlmostEqual(values["VDD_PACKAGE_NH"], 1.5, places=9)
        self.assertAlmostEqual(values["VSS_PACKAGE_NH"], 1.5, places=9)
        self.assertAlmostEqual(values["VDDH_PACKAGE_NH"], 7.5, places=9)
        self.assertAlmostEqual(values["VDD_PACKAGE_OHM"], 0.05, places=12)
        self.assertAlmostEqual(values["VDDH_PACKAGE_OHM"], 0.25, places=12)

    def test_project_decap_banks(self):
        banks = model.decap_instances(ROOT / "spice/package_network.spice")
        self.assertEqual(len(banks["vdd"]), 5)
        self.assertEqual(len(banks["vddh"]), 5)
        self.assertIn("m=110", banks["vdd"][0])

    def test_project_load(self):
        values = model.load_parameters(ROOT / "benches/network.spice")
        self.assertAlmostEqual(values["LOAD_MA"], 60.0, places=9)
        self.assertAlmostEqual(values["LOAD_RISE_NS"], 1.25, places=9)

    def test_missing_inductor_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.package_parameters(CASES / "package_missing_inductor.spice")

    def test_garbled_value_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.package_parameters(CASES / "package_garbled_value.spice")

    def test_missing_decap_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.decap_instances(CASES / "package_no_vddh_decap.spice")

    def test_missing_load_capacitor_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.load_parameters(CASES / "network_load_missing.spice")

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            model.package_parameters(CASES / "no_such_network.spice")


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def block_current(t, held=0.048):
    """0 at 51 ns to held at 52 ns, inject falls at 60 ns, linear ramp from
    62 ns to zero at 162 ns."""
    return held * linear(t, 51 * NS, 52 * NS) * (1 - linear(t, 62 * NS, 162 * NS))


class BlockFigures(unittest.TestCase):

    def test_known_turn_on(self):
        time, current = sampled(block_current)
        figures = model.turn_on(time, current, 50 * NS, 60 * NS)
        self.assertAlmostEqual(figures["held"] * 1e3, 48.0, places=3)
        self.assertAlmostEqual(figures["delay"] / NS, 1.5, places=3)
        self.assertAlmostEqual(figures["rise"] / NS, 0.8, places=3)

    def test_known_turn_off(self):
        time, current = sampled(block_current)
        figures = model.turn_off(time, current, 50 * NS, 60 * NS)
        self.assertAlmostEqual(figures["turnoff"] / NS, 80.0, places=3)
        self.assertAlmostEqual(figures["ramp_delay"] / NS, 2.0, places=3)

    def test_turn_off_takes_the_last_fall(self):
        # An 8 mA bump at 170 ns lifts the tail back above 10% of peak, so the
        # last fall through 4.8 mA is at 172.8 ns, as ramp.sp counts it
        def current(t):
            bump = 0.008 * (1 - abs((t - 172 * NS) / (2 * NS))) if 170 * NS <= t <= 174 * NS else 0.0
            return block_current(t) + bump
        time, values = sampled(current, stop=250 * NS)
        figures = model.turn_off(time, values, 50 * NS, 60 * NS)
        self.assertAlmostEqual(figures["turnoff"] / NS, 172.8 - 72.0, places=3)

    def test_no_current_fails(self):
        time, current = sampled(lambda t: 0.0)
        with self.assertRaises(measure.MeasureError):
            model.turn_on(time, current, 50 * NS, 60 * NS)
        with self.assertRaises(measure.MeasureError):
            model.turn_off(time, current, 50 * NS, 60 * NS)

    def test_ramp_that_never_ends_fails(self):
        time, current = sampled(lambda t: 0.048 * linear(t, 51 * NS, 52 * NS) * (1 - 0.5 * linear(t, 62 * NS, 162 * NS)))
        with self.assertRaises(measure.MeasureError):
            model.turn_off(time, current, 50 * NS, 60 * NS)


class Figures(unittest.TestCase):

    def test_droop_error_either_side(self):
        self.assertAlmostEqual(model.droop_error_pct(0.030, 0.033), 100 * 3 / 33, places=9)
        self.assertAlmostEqual(model.droop_error_pct(0.036, 0.033), 100 * 3 / 33, places=9)
        self.assertAlmostEqual(model.droop_error_pct(0.033, 0.030), 10.0, places=9)

    def test_droop_error_needs_a_droop(self):
        with self.assertRaises(measure.MeasureError):
            model.droop_error_pct(0.030, 0.0)

    def test_power_overhead(self):
        # 3 nC at 3.3 V and 50k wakes per second, 50 uW idle, over 108 mW
        self.assertAlmostEqual(model.power_overhead_pct(3e-9, 3.3, 50e-6, 1.8, 0.060), 0.50463, places=4)


# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

class Network(unittest.TestCase):
    """A load step on the vdd loop alone, with the vddh loop opened by a very
    large inductance, against the series RLC answer."""

    def test_rlc_step(self):
        parameters = {"EDGE_NS": 50.0, "ON_TIME_NS": 10.0, "STOP_NS": 400.0, "HELD_MA": 0.0,
                      "LOAD_MA": 60.0, "LOAD_RISE_NS": 0.001, "VDDH_PACKAGE_NH": 1e9}
        time, wave = run_model(parameters)
        droop = measure.first_droop(time, wave["rail"], 50 * NS)

        current, resistance, inductance, capacitance = 0.060, 0.1, 3e-9, 1.001e-9
        alpha = resistance / (2 * inductance)
        omega = math.sqrt(1 / (inductance * capacitance) - alpha ** 2)

        def deviation(t):
            decay = math.exp(-alpha * t)
            return current * (resistance * (1 - decay * math.cos(omega * t))
                              + (1 - alpha * resistance * capacitance) / (omega * capacitance) * decay * math.sin(omega * t))

        expected = max(deviation(k * 1e-12) for k in range(12000))
        self.assertAlmostEqual(droop / expected, 1.0, delta=0.005)
        self.assertLess(min(wave["rail"]), 1.8 - 0.9 * expected)
        self.assertAlmostEqual(wave["rail"][-1], 1.8 - current * resistance, delta=0.002)

    def test_reference_twin_ignores_the_canceller(self):
        time, wave = run_model({"EDGE_NS": 50.0, "STOP_NS": 80.0, "HELD_MA": 48.0})
        _, bare = run_model({"EDGE_NS": 50.0, "STOP_NS": 80.0, "HELD_MA": 0.0})
        self.assertEqual(wave["rail_reference"], bare["rail_reference"])
        self.assertLess(measure.first_droop(time, wave["rail"], 50 * NS),
                        0.5 * measure.first_droop(time, wave["rail_reference"], 50 * NS))


class LoadLead(unittest.TestCase):
    """LOAD_LEAD_NS starts the load earlier and leaves the canceller on the
    inject edge."""

    def test_lead_moves_the_load_alone(self):
        base = {"EDGE_NS": 50.0, "STOP_NS": 70.0, "HELD_MA": 48.0, "DELAY_NS": 0.7}
        time, plain = run_model(base)
        _, led = run_model({**base, "LOAD_LEAD_NS": 0.4})
        departs = lambda wave: measure.crossing(time, wave["rail_reference"], 1.8 - 1e-4, rising=False)
        self.assertAlmostEqual((departs(plain) - departs(led)) / NS, 0.4, delta=0.02)
        half = lambda wave: measure.crossing(time, wave["out"], 0.024, rising=True)
        self.assertAlmostEqual(half(plain), half(led), delta=0.02 * NS)


class CancellerCurrent(unittest.TestCase):
    """The model's out current, measured as the bench measures the block."""

    parameters = {"EDGE_NS": 50.0, "ON_TIME_NS": 10.0, "STOP_NS": 200.0, "DELAY_NS": 1.0,
                  "RISE_NS": 0.6, "HELD_MA": 40.0, "TURNOFF_NS": 90.0, "RAMP_DELAY_NS": 2.0,
                  "REPLICA_RATIO": 20.0, "IDLE_VDDH_UA": 20.0}

    @classmethod
    def setUpClass(cls):
        cls.time, cls.wave = run_model(cls.parameters)

    def test_round_trip(self):
        on = model.turn_on(self.time, self.wave["out"], 50 * NS, 60 * NS)
        off = model.turn_off(self.time, self.wave["out"], 50 * NS, 60 * NS)
        # The first-order rise is still 1.3e-5 short of the held current at
        # the start of the 3 to 10 ns mean
        tau = 0.6 / math.log(9.0)
        dead = 1.0 - tau * math.log(2.0)
        held = 40.0 * (1.0 - tau / 7.0 * math.exp(-(3.0 - dead) / tau))
        self.assertAlmostEqual(on["held"] * 1e3, held, places=3)
        self.assertAlmostEqual(on["delay"] / NS, 1.0, delta=0.005)
        self.assertAlmostEqual(on["rise"] / NS, 0.6, delta=0.005)
        self.assertAlmostEqual(off["turnoff"] / NS, 90.0, delta=0.02)
        self.assertAlmostEqual(off["ramp_delay"] / NS, 2.0, delta=0.02)

    def test_vddh_charge(self):
        # 42 mA with the replica share, for 10 ns less the dead time and one
        # time constant of the rise, plus 2 ns of ramp delay and half of a
        # 112.5 ns ramp
        tau = 0.6 / math.log(9.0)
        dead = 1.0 - tau * math.log(2.0)
        charge = measure.charge_above_idle(self.time, self.wave["vddh"], 50 * NS, self.time[-1])
        self.assertAlmostEqual(charge * 1e9, 0.042 * (10.0 - dead - tau + 2.0 + 112.5 / 2), delta=0.002)


class ModelRun(unittest.TestCase):

    def test_unknown_parameter_fails(self):
        with self.assertRaises(model.bench.BenchError):
            run_model({"NO_SUCH_PARAMETER": 1.0})

    def test_garbled_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(CASES / "wrdata_garbled.txt", ["rail", "rail_reference"])


if __name__ == "__main__":
    unittest.main()
