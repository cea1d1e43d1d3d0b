#!/usr/bin/env python3
# ==============================================================================
# plot_temperature.py: sink bias and held out current over temperature
# ==============================================================================
"""Usage: plot_temperature.py SIM_OUTPUT OUT_PNG

SIM_OUTPUT is what signoff sim printed for the sink_bias and turnon benches
at tt, ss_cold and ff_hot over a sweep of temp. Every corner must have both
figures at every temperature."""

import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURES = {"sink_bias": "isink_ua", "turnon": "mirror_current_ma"}
LINE = re.compile(r"^(sink_bias|turnon) (\S+) (.*?): (.*)$")


def read(path):
    points = {}
    for line in open(path):
        found = LINE.match(line.strip())
        if not found:
            continue
        bench, corner, where, figures = found.groups()
        settings = dict(word.split("=") for word in where.split())
        values = dict(word.split("=") for word in figures.split(", "))
        if "temp" not in settings or FIGURES[bench] not in values:
            sys.exit(f"{path}: no temp or {FIGURES[bench]} in: {line.strip()}")
        points[(bench, corner, float(settings["temp"]))] = float(values[FIGURES[bench]])
    return points


def main(source, target):
    points = read(source)
    temperatures = sorted({temp for _, _, temp in points})
    if len(temperatures) < 2:
        sys.exit(f"{source}: fewer than two temperatures")
    figure, (bias, held) = plt.subplots(1, 2, figsize=(8.0, 3.2))
    for corner in CORNERS:
        for bench, axis in (("sink_bias", bias), ("turnon", held)):
            missing = [temp for temp in temperatures if (bench, corner, temp) not in points]
            if missing:
                sys.exit(f"{source}: {bench} at {corner} has no figure at {missing} C")
            axis.plot(temperatures, [points[(bench, corner, temp)] for temp in temperatures], marker="o", label=corner)
    bias.set_ylabel("sink bias isink (uA)")
    held.set_ylabel("held out current, trimmed (mA)")
    held.axhspan(44, 52, color="0.9", zorder=0)
    for axis in (bias, held):
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle("sink_bias and turnon benches, core and array units extracted, vdd 1.8 V, vddh 3.3 V, trim at 27 C", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
