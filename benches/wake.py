#!/usr/bin/env python3
# ==============================================================================
# wake.py: trim at test, then one wake with the sequencer
# ==============================================================================

import os

import bench
import measure

NS = 1e-9
CLOCK = 5e-9

# The sequencer counts its block after reset on a 2 GHz clock, which the
# canceller does not see, and then runs at 200 MHz, whose cycles set the
# on-time. Its request comes 2.5 ns before a rising edge and inject rises on
# the third, and the run ends 257.5 ns after that edge, as it always has,
# because the second droop's steady level is the mean of the run's last
# 50 ns.
RESET_RELEASE = 2e-9
FAST_CLOCK = 0.5e-9
FAST_CYCLES = 150
FAST_EDGE = 50e-12
FIRST_EDGE = 80e-9
WAKE_REQUEST = FIRST_EDGE - 2.5e-9
FIRE_EDGE = FIRST_EDGE + 2 * CLOCK
STOP = FIRE_EDGE + 257.5e-9

# The step follows the truncation error up to 100 ps. At tt this run took a
# third of the time of one at a fixed 20 ps, and its first-droop ratio was
# within 0.0004 of that run and 0.0002 of one at a fixed 10 ps. Up to 1 ns
# moved the ratio by 0.006 and the second droop by 5%.
LARGEST_STEP = "100p"

# The on-time current is read after the kick has settled
ON_CURRENT_FROM = 3e-9


def fast_clock():
    """PWL of the reset block's clock, low again before the slow clock starts."""
    points = []
    for cycle in range(FAST_CYCLES):
        rise = 1e-9 + cycle * FAST_CLOCK
        fall = rise + FAST_CLOCK / 2
        points += [(rise, "0"), (rise + FAST_EDGE, "{supply_vdd}"), (fall, "{supply_vdd}"), (fall + FAST_EDGE, "0")]
    words = [f"{time * 1e9:.3f}n {value}" for time, value in [(0, "0")] + points]
    return "\n".join("+ " + " ".join(words[k:k + 8]) for k in range(0, len(words), 8))


def stimulus():
    """Clock, reset and request into the sequencer, which drives inject and pwr_en.

    A source that steps at time zero stopped the run at once, so every input
    moves after the operating point.
    """
    request = f"pwl(0 0 {WAKE_REQUEST} 0 {WAKE_REQUEST + 0.1 * NS} {{supply_vdd}})"
    return f"""
vclock_fast  clock_source  clock_slow  pwl(
{fast_clock()} )
vclock_slow  clock_slow  vss  pulse(0 {{supply_vdd}} {FIRST_EDGE} 100p 100p {CLOCK / 2 - 100e-12} {CLOCK})
rclock      clock_source  clk  200
vreset      reset_source  vss  pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 0.1 * NS} {{supply_vdd}})
rreset      reset_source  rst_n  1k
vrequest    request_source  vss  {request}
rrequest    request_source  wake_req  1k
vtest_hold  hold_source  vss  0
rtest_hold  hold_source  test_hold  1k
xsequencer  clk rst_n wake_req test_hold pwr_en inject awake vdd vss  wake_sequencer_cosim
vload_enable  load_enable  pwr_en  0

* The charge tolerance is raised from 1e-14 because the default stopped
* every run with a timestep too small at the first output event of d_cosim.
.option method=gear chgtol=1e-13
"""


SIGNALS = {
    "rail": "v(vdd) - v(vss)",
    "rail_reference": "v(vdd_ref) - v(vss_ref)",
    "inject_level": "v(inject) - v(vss)",
    "injection": "-i(vout_sense)",
    "supply": "-i(vboard_vddh)",
}
SAVED = "v(vdd) v(vss) v(vdd_ref) v(vss_ref) v(inject) i(vout_sense) i(vboard_vddh)"


def cosim_wrapper(folder):
    """The sequencer wrapper with the compiled sequencer named by its full
    path, which d_cosim needs."""
    root = bench.ROOT
    cosim = folder / "wake_sequencer_cosim.spice"
    image = root / "build/sim/wake_sequencer.vvp"
    if not image.exists():
        raise bench.BenchError(f"{image} is missing; run make sim")
    cosim.write_text((root / "spice/wake_sequencer_cosim.spice").read_text().replace("$ROOT", str(root)))
    return cosim


def simulate(folder, header, netlist, name, code, stop=STOP, signals=SIGNALS, saved=SAVED,
             steps=("20p", "25p", "16p", "30p")):
    """One wake through the sequencer at the given strength code."""
    cosim = cosim_wrapper(folder)
    lets = "\n".join(f"let {key} = {expression}" for key, expression in signals.items())
    params = f"{bench.code_params(code)} t1=0 t0=0 load_scale=1"

    def deck_for_step(step):
        text = stimulus() + f"""
.control
save {saved}
tran {step} {stop} 0 {LARGEST_STEP}
{lets}
wrdata {name}.txt {' '.join(signals)}
.endc
"""
        return bench.deck(name, header, netlist, params, text, extra=[cosim])

    bench.run_stepped(folder, name, deck_for_step, steps)
    return measure.read_wrdata(folder / f"{name}.txt", list(signals))


def body():
    header, netlist, folder = bench.environment()

    # --------------------------------------------------------------------------
    # Trim at test, then the wake at the corner
    # --------------------------------------------------------------------------
    # The trim reads held operating points, as turnon does. A trim through
    # test_hold in 750 ns transients gave the same currents within 0.1 mA at
    # ss_cold and took most of the bench's time.

    code, trimmed, step = bench.trim_at_test(folder, header, netlist)
    time, wave = simulate(folder, header, netlist, "wake", code)

    vdd = float(os.environ["SIGNOFF_VDD"])
    edge = measure.crossing(time, wave["inject_level"], vdd / 2, rising=True)
    if not FIRE_EDGE < edge < FIRE_EDGE + 2 * NS:
        raise bench.BenchError(f"inject rose at {edge / NS:.3f} ns, not on the clock edge at {FIRE_EDGE / NS:.1f} ns")
    fall = measure.crossing(time, wave["inject_level"], vdd / 2, rising=False, after=edge)
    droop = measure.first_droop(time, wave["rail"], edge)
    droop_reference = measure.first_droop(time, wave["rail_reference"], edge)
    ramp_end = measure.ramp_end(time, wave["injection"], fall)
    return {
        "trim_code": code,
        "trim_current_ma": trimmed * 1e3,
        "trim_step_ma": step * 1e3,
        "edge_ns": edge / NS,
        "peak_current_ma": measure.largest(time, wave["injection"], edge, fall) * 1e3,
        "on_current_ma": measure.mean(time, wave["injection"], edge + ON_CURRENT_FROM, fall) * 1e3,
        "first_droop_mv": droop * 1e3,
        "uncancelled_droop_mv": droop_reference * 1e3,
        "first_droop_ratio": droop / droop_reference,
        "second_droop_mv": measure.second_droop(time, wave["rail"], fall) * 1e3,
        "ramp_end_ns": (ramp_end - edge) / NS,
        "excursion_ratio": measure.excursion(time, wave["rail"], edge, ramp_end) / droop_reference,
        "vddh_charge_nc": measure.charge_above_idle(time, wave["supply"], edge, time[-1]) * 1e9,
    }


if __name__ == "__main__":
    bench.main(body)
