#!/usr/bin/env python3
# ==============================================================================
# turnon.py: wake edge to half injection, and the mirror check
# ==============================================================================

import os

import bench
import measure

NS = 1e-9
EDGE = 2e-9
ON_TIME = 10e-9

# The rows read the current up to 9 ns after the edge and its peak up to the
# fall of inject, so the run ends 1 ns after the fall. The step follows the
# truncation error up to 100 ps: at tt every figure came within 0.1% (the
# ratios within 0.0004) of a run at a fixed 12 ps, and a mismatch sample
# took 21 s against 29 s.
STOP = EDGE + ON_TIME + 1e-9
LARGEST_STEP = "100p"

# hold = 1 keeps the fire source high for the held point, with no load
STIMULUS = bench.inject_drive(f"pulse({{hold * supply_vdd}} {{supply_vdd}} {EDGE - 0.1 * NS} 0.2n 0.2n {ON_TIME} 1)")

RUN = STIMULUS + f"""
.control
op
print i(vout_sense)
alterparam hold = 0
alterparam load_scale = 1
reset
save v(vdd) v(vss) v(inject) i(vout_sense)
tran STEP {STOP} 0 {LARGEST_STEP}
let rail = v(vdd) - v(vss)
let inject_level = v(inject) - v(vss)
let injection = -i(vout_sense)
wrdata RECORD rail inject_level injection
.endc
"""


def body():
    header, netlist, folder = bench.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])

    def held_and_transient(name, code):
        """Held out current at the corner, then the turn-on transient."""
        params = f"{bench.code_params(code)} t1=0 t0=0 hold=1 load_scale=0"
        text = RUN.replace("RECORD", f"{name}.txt")
        # 12 ps leads the list because 10 ps stopped at the first time point
        # of most runs, and each such attempt costs a whole run.
        log = bench.run_stepped(folder, name,
                                lambda step: bench.deck(name, header, netlist, params, text.replace("STEP", step)),
                                ("12p", "10p", "8p", "15p", "20p"))
        held = -bench.printed(log, "i(vout_sense)")
        time, wave = measure.read_wrdata(folder / f"{name}.txt", ["rail", "inject", "current"])
        edge = measure.crossing(time, wave["inject"], vdd / 2, rising=True)
        fall = measure.crossing(time, wave["inject"], vdd / 2, rising=False, after=edge)
        return held, time, wave["current"], edge, fall

    def held_ratios(time, current, edge, held):
        return (measure.mean(time, current, edge + 4.9 * NS, edge + 5.1 * NS) / held,
                measure.mean(time, current, edge + 8.9 * NS, edge + 9.1 * NS) / held)

    code, trimmed, step = bench.trim_at_test(folder, header, netlist)
    mirror, time, current, edge, fall = held_and_transient("turnon", code)

    # Parts whose trim lands half a step below or above the target, scaled
    # from this part at the same corner
    half_low = mirror * (bench.TRIM_TARGET - step / 2) / trimmed
    half_high = mirror * (bench.TRIM_TARGET + step / 2) / trimmed

    ratio_5ns, ratio_9ns = held_ratios(time, current, edge, mirror)
    figures = {
        "trim_code": code,
        "trim_current_ma": trimmed * 1e3,
        "trim_step_ma": step * 1e3,
        "mirror_current_ma": mirror * 1e3,
        "half_step_low_ma": half_low * 1e3,
        "half_step_high_ma": half_high * 1e3,
        "peak_current_ma": measure.largest(time, current, edge, fall) * 1e3,
        "edge_to_half_ns": measure.edge_to_half(time, current, edge, fall) / NS,
        "current_5ns_ratio": ratio_5ns,
        "current_9ns_ratio": ratio_9ns,
    }

    # The same ratios at the end codes, each against its own held current.
    # No end-code row takes mismatch samples, so a sample run leaves them out.
    if os.environ.get("SIGNOFF_SEED", "0") not in ("", "0"):
        return figures
    for label, end_code in (("code0", 0), ("top", 2 ** bench.STRENGTH_BITS - 1)):
        held, time, current, edge, _ = held_and_transient(f"turnon_{label}", end_code)
        figures[f"current_5ns_ratio_{label}"], figures[f"current_9ns_ratio_{label}"] = held_ratios(time, current, edge, held)
        figures[f"held_{label}_ma"] = held * 1e3
    return figures


if __name__ == "__main__":
    bench.main(body)
