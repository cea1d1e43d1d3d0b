#!/usr/bin/env python3
# ==============================================================================
# model.py: model parameters, model wake and transistor wake
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import bench
import measure
import wake

NS = 1e-9
EDGE = 45e-9
ON_TIME = 10e-9
STOP = 305e-9
HELD_FROM = 3e-9
WAKES_PER_SECOND = 50e3
ICARUS_MINUTES = 5

MODEL_SOURCES = ["model/droop_canceller_model.sv", "model/droop_canceller_tb.sv"]
MODEL_TOP = "droop_canceller_tb"
MODEL_SIGNALS = ["rail", "rail_reference", "out", "vddh"]
PACKAGE_FILE = "spice/package_network.spice"
NETWORK_FILE = "benches/network.spice"

# Package elements and the model parameters that take them
PACKAGE_ELEMENTS = {
    "rvdd_package":  ("VDD_PACKAGE_OHM", 1.0),
    "lvdd_package":  ("VDD_PACKAGE_NH", 1e9),
    "rvss_package":  ("VSS_PACKAGE_OHM", 1.0),
    "lvss_package":  ("VSS_PACKAGE_NH", 1e9),
    "rvddh_package": ("VDDH_PACKAGE_OHM", 1.0),
    "lvddh_package": ("VDDH_PACKAGE_NH", 1e9),
}
DECAP_BANKS = {"vdd": "DECAP_VDD_NF", "vddh": "DECAP_VDDH_NF"}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)


# ------------------------------------------------------------------------------
# SPICE sources
# ------------------------------------------------------------------------------

def spice_number(text):
    """A SPICE value such as 1.5n or 50m. Units after the scale are refused."""
    found = NUMBER.match(text.strip())
    if not found:
        raise measure.MeasureError(f"'{text}' is not a SPICE number")
    scale = SUFFIXES[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def subcircuit_lines(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    found = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not found:
        raise measure.MeasureError(f"{path} holds no subcircuit {name}")
    return [line.split() for line in found.group(1).splitlines() if line.strip() and not line.startswith("*")]


def package_parameters(path):
    """Series R and L of the three rails, as model parameters."""
    lines = subcircuit_lines(path, "package_network")
    parameters = {}
    for element, (parameter, scale) in PACKAGE_ELEMENTS.items():
        found = [words for words in lines if words[0].lower() == element]
        if len(found) != 1 or len(found[0]) < 4:
            raise measure.MeasureError(f"{path}: {len(found)} lines of {element}, one expected")
        value = spice_number(found[0][3])
        if value <= 0:
            raise measure.MeasureError(f"{path}: {element} is {value:g}, a positive value expected")
        parameters[parameter] = value * scale
    return parameters


def decap_instances(path):
    """Decap instances by bank, each a list of the words after its nodes."""
    lines = subcircuit_lines(path, "package_network")
    banks = {bank: [] for bank in DECAP_BANKS}
    for words in lines:
        if not words[0].lower().startswith("xdecap_"):
            continue
        if len(words) < 4 or words[2] != "vss" or words[1] not in banks:
            raise measure.MeasureError(f"{path}: decap {words[0]} is not from vdd or vddh to vss")
        banks[words[1]].append(words[3:])
    for bank, instances in banks.items():
        if not instances:
            raise measure.MeasureError(f"{path}: no decap on {bank}")
    return banks


def load_parameters(path):
    """Baseband load of the testbench: full current and its linear rise."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    full = re.search(r"^bload\s+vdd\s+vss\s+i\s*=\s*(\S+)\s*\*\s*min\(max\(v\(load_ramp\),\s*0\),\s*1\)", text, re.M)
    charge = re.search(r"^bload_ramp\s+\S+\s+load_ramp\s+i\s*=\s*\{(\S+)\s*\*\s*load_scale\}", text, re.M)
    capacitor = re.search(r"^cload_ramp\s+load_ramp\s+0\s+(\S+)", text, re.M)
    if not (full and charge and capacitor):
        raise measure.MeasureError(f"{path}: the load or its ramp source is not in the expected form")

    # The load follows the ramp capacitor up to 1 V
    rise = spice_number(capacitor.group(1)) * 1.0 / spice_number(charge.group(1))
    return {"LOAD_MA": spice_number(full.group(1)) * 1e3, "LOAD_RISE_NS": rise / NS}


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def last_crossing(time, values, level, rising, after):
    """Last time after 'after' at which values cross level in the given sense."""
    found = None
    for k in range(1, len(time)):
        if time[k] <= after:
            continue
        low, high = values[k - 1], values[k]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            found = time[k - 1] + (level - low) / (high - low) * (time[k] - time[k - 1])
    if found is None:
        raise measure.MeasureError(f"no {'rise' if rising else 'fall'} through {level:g} after {after:g}")
    return found


def turn_on(time, current, edge, fall):
    """Held current (mean from 3 ns after the edge to the fall of inject),
    edge to half of it, and its rise from 10% to 90%."""
    held = measure.mean(time, current, edge + HELD_FROM, fall)
    if held <= 0:
        raise measure.MeasureError("no held current")
    half = measure.crossing(time, current, 0.5 * held, rising=True, after=edge)
    low = measure.crossing(time, current, 0.1 * held, rising=True, after=edge)
    high = measure.crossing(time, current, 0.9 * held, rising=True, after=low)
    if not edge < low < half < high < fall:
        raise measure.MeasureError("the rise is not complete before inject falls")
    return {"held": held, "delay": half - edge, "rise": high - low}


def turn_off(time, current, edge, fall):
    """90% to 10% of peak after the fall of inject, and the delay from the
    fall to the start of a linear ramp through the same two points."""
    peak = measure.largest(time, current, edge, fall)
    if peak <= 0:
        raise measure.MeasureError("no injection current before inject falls")
    t90 = last_crossing(time, current, 0.9 * peak, rising=False, after=fall)
    t10 = last_crossing(time, current, 0.1 * peak, rising=False, after=fall)
    if not fall < t90 < t10:
        raise measure.MeasureError("the ramp does not pass 90% and then 10% of peak after inject falls")
    turnoff = t10 - t90
    return {"turnoff": turnoff, "ramp_delay": t90 - fall - turnoff / 8}


def droop_error_pct(model, transistor):
    if transistor <= 0:
        raise measure.MeasureError(f"transistor droop of {transistor:g}, a positive value expected")
    return 100 * abs(model - transistor) / transistor


def power_overhead_pct(charge, vddh, idle_power, vdd, load):
    """Canceller power at 50k wake-ups per second over the load power."""
    if load <= 0 or vdd <= 0:
        raise measure.MeasureError("no load power")
    return 100 * (charge * vddh * WAKES_PER_SECOND + idle_power) / (load * vdd)


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def run_model(folder, name, parameters, root=None):
    """The model testbench in Icarus with the given parameters; its record as
    time and one list per signal."""
    root = Path(root or bench.ROOT)
    folder = Path(folder)
    image = folder / f"{name}.vvp"
    record = folder / f"{name}.txt"
    for path in (image, record):
        path.unlink(missing_ok=True)

    flags = [f"-P{MODEL_TOP}.{key}={value:.9g}" for key, value in parameters.items()]
    commands = (["iverilog", "-g2012", "-s", MODEL_TOP, "-o", str(image), *flags, *(str(root / s) for s in MODEL_SOURCES)],
                ["vvp", "-n", str(image), f"+out={record}"])
    log = []
    for command in commands:
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=ICARUS_MINUTES * 60)
        except FileNotFoundError:
            raise bench.BenchError(f"{command[0]} is not installed") from None
        except subprocess.TimeoutExpired:
            raise bench.BenchError(f"{name}: {command[0]} ran out of time") from None
        log.append(done.stdout + done.stderr)
        (folder / f"{name}.log").write_text("\n".join(log))
        if done.returncode != 0 or re.search(r"error|fatal", done.stdout + done.stderr, re.I):
            raise bench.BenchError(f"{name}: {command[0]} failed, see {folder / (name + '.log')}")
    return measure.read_wrdata(record, MODEL_SIGNALS)


def model_figures(time, wave, edge, fall):
    return {
        "first_droop": measure.first_droop(time, wave["rail"], edge),
        "uncancelled_droop": measure.first_droop(time, wave["rail_reference"], edge),
        "second_droop": measure.second_droop(time, wave["rail"], fall),
        "charge": measure.charge_above_idle(time, wave["vddh"], edge, time[-1]),
    }


def model_stop(parameters):
    """End of a model run: the ramp and 150 ns of settling after it."""
    ramp = parameters["RAMP_DELAY_NS"] + 1.25 * parameters["TURNOFF_NS"]
    return parameters["EDGE_NS"] + parameters["ON_TIME_NS"] + max(ramp, 0) + 150


# ------------------------------------------------------------------------------
# Block run: turn-on and ramp, trimmed, toff 00
# ------------------------------------------------------------------------------

# The run ends once the out current is below 1 mA after inject falls, past
# the ramp's 10% point, which is the last time that the block figures read.
STIMULUS = bench.inject_drive(f"pulse(0 {{supply_vdd}} {EDGE - 0.1 * NS} 0.2n 0.2n {ON_TIME} 1)") + f""".control
save v(vdd) v(vss) v(inject) i(vout_sense) i(vboard_vddh) i(vboard_vdd)
stop when time > {EDGE + ON_TIME} when i(vout_sense) > -1m
tran STEP {STOP}
let inject_level = v(inject) - v(vss)
let injection = -i(vout_sense)
let vddh_supply = -i(vboard_vddh)
let vdd_supply = -i(vboard_vdd)
wrdata block.txt inject_level injection vddh_supply vdd_supply
.endc
"""

DECAP_DECK = """decap of the package network at the corner
.include {header}
vvdd   vdd   0  dc 0 ac 1
vvddh  vddh  0  dc 0 ac 1
{instances}
.control
ac lin 1 1meg 1meg
let decap_vdd = -imag(i(vvdd)) / (2 * pi * 1e6)
let decap_vddh = -imag(i(vvddh)) / (2 * pi * 1e6)
print decap_vdd decap_vddh
.endc
.end
"""


def decap_at_corner(folder, header):
    banks = decap_instances(bench.ROOT / PACKAGE_FILE)
    lines = [f"xdecap_{bank}_{k} {bank} 0 {' '.join(words)}"
             for bank, instances in banks.items() for k, words in enumerate(instances, start=1)]
    log = bench.run(folder, "decap", DECAP_DECK.format(header=header, instances="\n".join(lines)))
    return {parameter: bench.printed(log, f"decap_{bank}") * 1e9 for bank, parameter in DECAP_BANKS.items()}


def block_run(folder, header, netlist, code, vdd):
    params = f"{bench.code_params(code)} t1=0 t0=0 load_scale=1"
    bench.run_stepped(folder, "block",
                      lambda step: bench.deck("block", header, netlist, params, STIMULUS.replace("STEP", step)),
                      ("20p", "25p", "16p", "30p"))
    time, wave = measure.read_wrdata(folder / "block.txt", ["inject", "current", "vddh", "vdd"])
    edge = measure.crossing(time, wave["inject"], vdd / 2, rising=True)
    fall = measure.crossing(time, wave["inject"], vdd / 2, rising=False, after=edge)
    figures = turn_on(time, wave["current"], edge, fall)
    figures.update(turn_off(time, wave["current"], edge, fall))
    figures["idle_vddh"] = measure.mean(time, wave["vddh"], edge - measure.PRE_WAKE_WINDOW, edge)
    figures["idle_vdd"] = measure.mean(time, wave["vdd"], edge - measure.PRE_WAKE_WINDOW, edge)
    return figures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def corner_supply(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise bench.BenchError(f"{name} is not set to a number; run this bench through signoff") from None


def body():
    header, netlist, folder = bench.environment()
    vdd = corner_supply("SIGNOFF_VDD")
    vddh = corner_supply("SIGNOFF_VDDH")

    network = package_parameters(bench.ROOT / PACKAGE_FILE)
    network.update(decap_at_corner(folder, header))
    network.update(load_parameters(bench.ROOT / NETWORK_FILE))

    # Block figures of the trimmed part
    code, _, _ = bench.trim_at_test(folder, header, netlist)
    block = block_run(folder, header, netlist, code, vdd)

    # Transistor wake with the same code. The load of the bench starts when
    # load_enable crosses half of vdd.
    time, wave_t = wake.simulate(folder, header, netlist, "wake", code,
                                 signals={**wake.SIGNALS, "load_enable": "v(load_enable) - v(vss)"},
                                 saved=wake.SAVED + " v(load_enable)")
    edge_t = measure.crossing(time, wave_t["inject_level"], vdd / 2, rising=True)
    fall_t = measure.crossing(time, wave_t["inject_level"], vdd / 2, rising=False, after=edge_t)
    load_start_t = measure.crossing(time, wave_t["load_enable"], vdd / 2, rising=True)
    transistor = {
        "first_droop": measure.first_droop(time, wave_t["rail"], edge_t),
        "uncancelled_droop": measure.first_droop(time, wave_t["rail_reference"], edge_t),
        "second_droop": measure.second_droop(time, wave_t["rail"], fall_t),
        "charge": measure.charge_above_idle(time, wave_t["supply"], edge_t, time[-1]),
    }

    # Model wake with the block figures and the stimulus of the transistor
    # wake: its on-time, and the lead of its load over the inject pin's edge.
    # The sequencer raises pwr_en and inject together, but inject's buffer
    # drives the canceller's input and pwr_en's drives the load's enable
    # alone, so the load starts first, and the first droop is sensitive to
    # that lead (model agreement note). A ramp that leaves 90% of peak sooner
    # than a linear ramp from the fall of inject would is started at the fall,
    # because the model cannot ramp earlier.
    parameters = {
        "EDGE_NS": 50.0,
        "ON_TIME_NS": (fall_t - edge_t) / NS,
        "LOAD_LEAD_NS": (edge_t - load_start_t) / NS,
        "DELAY_NS": block["delay"] / NS,
        "RISE_NS": block["rise"] / NS,
        "HELD_MA": block["held"] * 1e3,
        "TURNOFF_NS": block["turnoff"] / NS,
        "RAMP_DELAY_NS": max(block["ramp_delay"], 0.0) / NS,
        "REPLICA_RATIO": float(bench.K_REPLICA),
        "IDLE_VDDH_UA": block["idle_vddh"] * 1e6,
        "VDD_V": vdd,
        "VDDH_V": vddh,
        **network,
    }
    parameters["STOP_NS"] = model_stop(parameters)
    (folder / "model_parameters.txt").write_text("".join(f"{key} = {value:.9g}\n" for key, value in parameters.items()))
    time, wave_m = run_model(folder, "model_wake", parameters)
    edge_m = parameters["EDGE_NS"] * NS
    model = model_figures(time, wave_m, edge_m, edge_m + parameters["ON_TIME_NS"] * NS)

    idle_power = block["idle_vdd"] * vdd + block["idle_vddh"] * vddh
    load = parameters["LOAD_MA"] * 1e-3
    return {
        "trim_code": code,
        "delay_ns": parameters["DELAY_NS"],
        "rise_ns": parameters["RISE_NS"],
        "held_ma": parameters["HELD_MA"],
        "turnoff_ns": parameters["TURNOFF_NS"],
        "ramp_delay_ns": parameters["RAMP_DELAY_NS"],
        "block_ramp_delay_ns": block["ramp_delay"] / NS,
        "on_time_ns": parameters["ON_TIME_NS"],
        "load_lead_ns": parameters["LOAD_LEAD_NS"],
        "decap_vdd_nf": parameters["DECAP_VDD_NF"],
        "decap_vddh_nf": parameters["DECAP_VDDH_NF"],
        "idle_vdd_ua": block["idle_vdd"] * 1e6,
        "idle_vddh_ua": block["idle_vddh"] * 1e6,
        "first_droop_mv": model["first_droop"] * 1e3,
        "uncancelled_droop_mv": model["uncancelled_droop"] * 1e3,
        "first_droop_ratio": model["first_droop"] / model["uncancelled_droop"],
        "second_droop_mv": model["second_droop"] * 1e3,
        "vddh_charge_nc": model["charge"] * 1e9,
        "transistor_first_droop_mv": transistor["first_droop"] * 1e3,
        "transistor_uncancelled_droop_mv": transistor["uncancelled_droop"] * 1e3,
        "transistor_second_droop_mv": transistor["second_droop"] * 1e3,
        "transistor_vddh_charge_nc": transistor["charge"] * 1e9,
        "droop_error_pct": droop_error_pct(model["first_droop"], transistor["first_droop"]),
        "power_overhead_pct": power_overhead_pct(model["charge"], vddh, idle_power, vdd, load),
    }


if __name__ == "__main__":
    bench.main(body)
