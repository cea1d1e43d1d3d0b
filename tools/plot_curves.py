#!/usr/bin/env python3
# ==============================================================================
# plot_curves.py: turn-on and turn-off of the out current at the six corners
# ==============================================================================
"""Usage: plot_curves.py turnon|ramp SPEC_DIR OUT_PNG

SPEC_DIR is the spec folder of a signoff run of droop_canceller.toml. turnon
reads turnon/CORNER/turnon.txt, the trimmed part's turn-on; ramp reads
wake/CORNER/wake.txt, whose ramp is the 80 ns setting (toff 00)."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_rc_low", "ff_hot_rc_high", "ss_cold_rc_typ"]

# record, its columns (inject and current among them), the window in ns
# around the edge or the fall of inject, the axis label and the title
KINDS = {
    "turnon": ("turnon/{}/turnon.txt", ["rail", "inject", "current"],
               (-0.5, 4.0), "time from wake edge (ns)", "turn-on bench, trimmed code"),
    "ramp": ("wake/{}/wake.txt", ["rail", "rail_reference", "inject", "current", "supply"],
             (-5.0, 150.0), "time from the fall of inject (ns)", "wake bench, ramp at toff 00 (80 ns setting)"),
}


def main(kind, spec, target):
    record, names, window, label, title = KINDS[kind]
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        time, wave = measure.read_wrdata(Path(spec) / record.format(corner), names)
        half = max(wave["inject"]) / 2
        edge = measure.crossing(time, wave["inject"], half, rising=True)
        if kind == "ramp":
            edge = measure.crossing(time, wave["inject"], half, rising=False, after=edge)
        shown = [k for k, t in enumerate(time) if window[0] <= (t - edge) * 1e9 <= window[1]]
        axis.plot([(time[k] - edge) * 1e9 for k in shown], [wave["current"][k] * 1e3 for k in shown], label=corner)
    axis.set_xlabel(label)
    axis.set_ylabel("out (mA)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"{title}, models configuration, core and array units extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in KINDS:
        sys.exit(__doc__)
    main(*sys.argv[1:])
