#!/usr/bin/env python3
# ==============================================================================
# sweep_model.py: model droops against on-time or turn-off
# ==============================================================================
"""Usage: sweep_model.py on_time|turnoff PARAMETERS OUT_CSV OUT_PNG

PARAMETERS is the model_parameters.txt that benches/model.py leaves in its run
folder. Every other parameter keeps the value of that run."""

import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model  # noqa: E402

NS = 1e-9
CLOCK_NS = 5.0

SWEEPS = {
    "on_time": ("ON_TIME_NS", [CLOCK_NS * cycles for cycles in range(1, 16)], "on-time (ns)"),
    "turnoff": ("TURNOFF_NS", [float(value) for value in range(10, 201, 10)], "turn-off, 90% to 10% (ns)"),
}
TOFF_CODES_NS = [80, 100, 120, 140]


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        found = re.fullmatch(r"\s*([A-Z_]+)\s*=\s*(\S+)\s*", line)
        if not found:
            raise measure.MeasureError(f"{path}:{number}: not a 'NAME = number' line")
        parameters[found.group(1)] = float(found.group(2))
    if not parameters:
        raise measure.MeasureError(f"{path} holds no parameters")
    return parameters


def limits():
    rows = tomllib.loads((ROOT / "signoff/droop_canceller.limits.toml").read_text())["spec"]
    by_name = {row["name"]: row for row in rows}
    return by_name["first_droop_ratio"]["max"], by_name["second_droop"]["max"], by_name["vddh_charge"]["max"]


def sweep(kind, parameters_path, table_path, plot_path):
    key, values, label = SWEEPS[kind]
    base = read_parameters(parameters_path)
    ratio_limit, second_limit, charge_limit = limits()
    folder = Path(table_path).parent / f"{kind}_runs"
    folder.mkdir(parents=True, exist_ok=True)

    rows = []
    for value in values:
        parameters = dict(base, **{key: value})
        parameters["STOP_NS"] = model.model_stop(parameters)
        time, wave = model.run_model(folder, f"{kind}_{value:g}", parameters, root=ROOT)
        edge = parameters["EDGE_NS"] * NS
        figures = model.model_figures(time, wave, edge, edge + parameters["ON_TIME_NS"] * NS)
        ratio = figures["first_droop"] / figures["uncancelled_droop"]
        misses = [name for name, missed in (("ratio", ratio > ratio_limit),
                                             ("second", figures["second_droop"] * 1e3 > second_limit),
                                             ("charge", figures["charge"] * 1e9 > charge_limit)) if missed]
        rows.append({
            key.lower(): value,
            "first_droop_mv": figures["first_droop"] * 1e3,
            "uncancelled_droop_mv": figures["uncancelled_droop"] * 1e3,
            "first_droop_ratio": ratio,
            "second_droop_mv": figures["second_droop"] * 1e3,
            "vddh_charge_nc": figures["charge"] * 1e9,
            "misses": " ".join(misses) or "none",
        })
        print(", ".join(f"{name} {row:.4g}" if isinstance(row, float) else f"{name} {row}"
                        for name, row in rows[-1].items()))

    with open(table_path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{item:.6g}" if isinstance(item, float) else item for name, item in row.items()})

    # --------------------------------------------------------------------------
    # Plot
    # --------------------------------------------------------------------------

    axis = [row[key.lower()] for row in rows]
    uncancelled = rows[0]["uncancelled_droop_mv"]
    figure, droops = plt.subplots(figsize=(5.6, 3.6))
    droops.plot(axis, [row["first_droop_mv"] for row in rows], "o-", color="C0", markersize=3, label="first droop")
    droops.plot(axis, [row["second_droop_mv"] for row in rows], "s-", color="C1", markersize=3, label="second droop")
    droops.axhline(ratio_limit * uncancelled, color="C0", linestyle=":", linewidth=1,
                   label=f"first droop limit ({ratio_limit:g} of {uncancelled:.1f} mV)")
    droops.axhline(second_limit, color="C1", linestyle=":", linewidth=1, label=f"second droop limit ({second_limit:g} mV)")
    if kind == "turnoff":
        for code in TOFF_CODES_NS:
            droops.axvline(code, color="0.8", linewidth=0.8, zorder=0)
    else:
        droops.axvline(base["ON_TIME_NS"], color="0.8", linewidth=0.8, zorder=0)
    droops.set_xlabel(label)
    droops.set_ylabel("droop (mV)")
    droops.set_ylim(bottom=0)
    droops.grid(alpha=0.3)
    droops.legend(fontsize=7)
    figure.suptitle("model, tt, parameters from the model bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(plot_path, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 5 or sys.argv[1] not in SWEEPS:
        sys.exit(__doc__)
    try:
        sweep(*sys.argv[1:])
    except (model.bench.BenchError, measure.MeasureError) as error:
        sys.exit(f"sweep failed: {error}")
