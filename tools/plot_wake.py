#!/usr/bin/env python3
# ==============================================================================
# plot_wake.py: rail and injection plot of one wake run
# ==============================================================================
"""Usage: plot_wake.py WAKE_TXT OUT_PNG

WAKE_TXT is the wrdata file that benches/wake.py leaves in its run folder."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

NAMES = ["rail", "rail_reference", "inject_level", "injection", "supply"]


def main(source, target):
    time, wave = measure.read_wrdata(source, NAMES)
    edge = measure.crossing(time, wave["inject_level"], max(wave["inject_level"]) / 2)
    shown = [k for k, t in enumerate(time) if edge - 10e-9 <= t <= edge + 200e-9]
    axis_time = [(time[k] - edge) * 1e9 for k in shown]

    figure, (rail, current) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                           gridspec_kw={"height_ratios": [2, 1]})
    rail.axvspan(0, measure.FIRST_DROOP_WINDOW * 1e9, color="0.93", label="first-droop window")
    droops = {}
    for name, colour, label in (("rail_reference", "0.6", "without canceller"), ("rail", "C0", "with canceller")):
        rail.plot(axis_time, [wave[name][k] for k in shown], color=colour, label=label)
        level, instant, value = measure.first_droop_point(time, wave[name], edge)
        rail.axhline(level, color=colour, linestyle=":", linewidth=0.8)
        rail.plot([(instant - edge) * 1e9] * 2, [level, value], color=colour, linewidth=2)
        rail.plot((instant - edge) * 1e9, value, "o", color=colour, markersize=4)
        droops[name] = abs(value - level)
    ratio = droops["rail"] / droops["rail_reference"]
    rail.text(0.98, 0.95, f"first-droop ratio {ratio:.3f}", transform=rail.transAxes, ha="right", va="top", fontsize=9)
    rail.set_ylabel("vdd - vss (V)")
    rail.legend(loc="lower right", fontsize=8)
    rail.grid(alpha=0.3)

    current.plot(axis_time, [wave["injection"][k] * 1e3 for k in shown], color="C1")
    current.set_ylabel("out (mA)")
    current.set_xlabel("time from wake edge (ns)")
    current.grid(alpha=0.3)

    figure.suptitle("wake bench, tt, models configuration, core and array units extracted", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
