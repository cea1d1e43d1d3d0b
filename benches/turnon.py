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
STOP = 30e-9

STIMULUS = bench.inject_drive(f"pulse(0 {{supply_vdd}} {EDGE - 0.1 * NS} 0.2n 0.2n {ON_TIME} 1)")

TRANSIENT = STIMULUS + f"""
.control
save v(vdd) v(vss) v(inject) i(vout_sense)
tran STEP {STOP}
let rail = v(vdd) - v(vss)
let inject_level = v(inject) - v(vss)
let injection = -i(vout_sense)
wrdata turnon.txt rail inject_level injection
.endc
"""


def body():
    header, netlist, folder = bench.environment()

    def operating_point(name, code, hold, trim):
        return bench.operating_point(folder, header, netlist, name, code, hold, trim)

    code, trimmed, step = bench.trim_at_test(folder, header, netlist)

    # Parts whose trim lands half a step below or above the target, scaled
    # from this part at the same corner
    mirror = operating_point("mirror", code, 1, False)[1]
    half_low = mirror * (bench.TRIM_TARGET - step / 2) / trimmed
    half_high = mirror * (bench.TRIM_TARGET + step / 2) / trimmed

    vdd = float(os.environ["SIGNOFF_VDD"])

    def transient(name, code):
        params = f"{bench.code_params(code)} t1=0 t0=0 load_scale=1"
        bench.run_stepped(folder, name,
                          lambda step: bench.deck(name, header, netlist, params,
                                                  TRANSIENT.replace("STEP", step).replace("turnon.txt", f"{name}.txt")),
                          ("10p", "12p", "8p", "15p", "20p"))
        time, wave = measure.read_wrdata(folder / f"{name}.txt", ["rail", "inject", "current"])
        edge = measure.crossing(time, wave["inject"], vdd / 2, rising=True)
        fall = measure.crossing(time, wave["inject"], vdd / 2, rising=False, after=edge)
        return time, wave["current"], edge, fall

    def held_ratios(time, current, edge, held):
        return (measure.mean(time, current, edge + 4.9 * NS, edge + 5.1 * NS) / held,
                measure.mean(time, current, edge + 8.9 * NS, edge + 9.1 * NS) / held)

    time, current, edge, fall = transient("turnon", code)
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
        held = operating_point(f"mirror_{label}", end_code, 1, False)[1]
        time, current, edge, _ = transient(f"turnon_{label}", end_code)
        figures[f"current_5ns_ratio_{label}"], figures[f"current_9ns_ratio_{label}"] = held_ratios(time, current, edge, held)
    return figures


if __name__ == "__main__":
    bench.main(body)
