# ==============================================================================
# bench.py: deck writing, ngspice runs and the strength trim
# ==============================================================================
"""Shared by the command benches, which signoff starts from the project root
with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set."""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError

ROOT = Path.cwd()
HAND_SPICE = ["spice/injection_array.spice", "spice/droop_canceller.spice", "spice/package_network.spice"]
TRIM_TEMP = 27
TRIM_VDD = 1.8
TRIM_VDDH = 3.3
K_REPLICA = 20
STRENGTH_BITS = 5
TRIM_TARGET = 48e-3 * (1 + 1 / K_REPLICA)   # vddh current above idle, replica sink included
RUN_MINUTES = 20

FAILED = re.compile(r"^(error|.*simulation\(s\) aborted|.*singular matrix)", re.I | re.M)


class BenchError(Exception):
    pass


class TimestepError(BenchError):
    pass


def environment():
    try:
        header, netlist, folder = (os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
    return header, netlist, folder


def code_params(code):
    return " ".join(f"s{bit}={(code >> bit) & 1}" for bit in range(STRENGTH_BITS))


def deck(title, header, netlist, params, body, trim=False, extra=()):
    """A deck on the signoff header and cells, with the hand SPICE and the bench network."""
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in HAND_SPICE]
    lines += [f".include {path}" for path in extra]
    if trim:
        # Trim at test: 27 C and nominal supplies, at the corner's process,
        # resistor and capacitor settings.
        lines += [f".temp {TRIM_TEMP}", f".param supply_vdd={TRIM_VDD} supply_vddh={TRIM_VDDH}"]
    else:
        lines += [".param supply_vdd={vdd} supply_vddh={vddh}"]
    lines += [f".param {params}", f".include {ROOT / 'benches/network.spice'}", body, ".end"]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    """Runs one deck in batch mode and returns its log; any ngspice error fails."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_MINUTES * 60, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran out of time") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if re.search(r"timestep too small", log, re.I):
        raise TimestepError(f"{name}: timestep too small, see {folder / (name + '.log')}")
    if done.returncode != 0 or FAILED.search(log):
        raise BenchError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return log


def run_stepped(folder, name, deck_for_step, steps):
    """Runs the deck for each step of the list in turn until one ends
    without a timestep too small. XSPICE events stopped some runs that way
    at one step and not at a slightly different one."""
    for attempt, step in enumerate(steps):
        try:
            return run(folder, name, deck_for_step(step))
        except TimestepError as error:
            if attempt == len(steps) - 1:
                raise
            print(f"{error}; repeated with a step of {steps[attempt + 1]}", file=sys.stderr)


def printed(log, name):
    """The value of 'name = number' printed by the deck."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"the log holds {len(found)} values of {name}, one expected")
    return float(found[0])


# Inject from a kit buffer pair behind a source resistance
INJECT_BUFFERS = """
rfire      fire_source  fire  200
xfire      fire vss vss vdd vdd inject_pre  sky130_fd_sc_hd__buf_2
xinject    inject_pre vss vss vdd vdd inject  sky130_fd_sc_hd__buf_8
vload_enable  load_enable  inject  0
.option method=gear
"""


def inject_drive(source):
    """The inject drive of the turn-on decks, from the given fire source."""
    return f"\nvfire      fire_source  vss  {source}" + INJECT_BUFFERS


# hold = 1 keeps inject high for the held operating points
HELD_POINT = inject_drive("{hold * supply_vdd}") + """.control
op
print i(vboard_vddh) i(vout_sense)
.endc
"""


def operating_point(folder, header, netlist, name, code, hold, trim):
    """vddh board current and out current at the operating point, as drawn
    currents (a source reports the current into its plus node)."""
    params = f"{code_params(code)} t1=0 t0=0 hold={hold} load_scale=0"
    log = run(folder, name, deck(name, header, netlist, params, HELD_POINT, trim))
    return -printed(log, "i(vboard_vddh)"), -printed(log, "i(vout_sense)")


def trim_at_test(folder, header, netlist):
    """The strength trim of a tester, on held operating points at 27 C and
    nominal supplies: code, its current above idle and the step."""
    idle = operating_point(folder, header, netlist, "trim_idle", 0, 0, True)[0]
    return trim(lambda code: operating_point(folder, header, netlist, f"trim_{code}", code, 1, True)[0] - idle)


def trim(current_above_idle):
    """Strength code whose vddh current above idle lands nearest the target,
    its current and the step to the code below it (above it for code 0).

    Bits are set from the top while the current stays at or below the target,
    then the next code up is taken where it lands closer.
    """
    seen = {}

    def current(code):
        if code not in seen:
            seen[code] = current_above_idle(code)
            print(f"trim: code {code:2d} gives {seen[code] * 1e3:.2f} mA", file=sys.stderr)
        return seen[code]

    code = 0
    for bit in (1 << index for index in reversed(range(STRENGTH_BITS))):
        if current(code | bit) <= TRIM_TARGET:
            code |= bit
    if code < 2 ** STRENGTH_BITS - 1 and abs(current(code + 1) - TRIM_TARGET) < abs(current(code) - TRIM_TARGET):
        code += 1
    neighbour = code - 1 if code > 0 else code + 1
    return code, current(code), abs(current(code) - current(neighbour))


def main(body):
    """Runs a bench body and prints its figures, or fails with a reason."""
    try:
        for name, value in body().items():
            print(f"{name} = {value:.6g}")
    except (BenchError, MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
