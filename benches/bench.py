# ==============================================================================
# bench.py: deck writing, ngspice runs and the strength trim
# ==============================================================================
"""Shared by the command benches, which signoff starts from the project root
with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set."""

import os
import re
import subprocess
import sys
import threading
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
    # KLU ran the wake deck in 27% less time than the default solver and put
    # its first-droop ratio within 0.0005 at tt. The plain decks keep the
    # default: refire lost its operating point at ff_hot with KLU, and the
    # power decks were not timed with it to the end.
    lines = [title, f".include {header}", f".include {netlist}", ".option klu"]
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


class Session:
    """One ngspice process in pipe mode on a deck with no control block,
    answering a list of commands at a time. The trim's operating points share
    it, so the models and cells are read once."""

    MARK = "end of answer"

    def __init__(self, folder, name, text):
        path = folder / f"{name}.sp"
        path.write_text(text)
        self.name = name
        self.log_path = folder / f"{name}.log"
        self.log = []
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        self.timer = threading.Timer(RUN_MINUTES * 60, self.process.kill)
        self.timer.start()
        self.ask([])

    def ask(self, commands):
        """The output of the commands; any ngspice error fails."""
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {self.MARK}\n")
            self.process.stdin.flush()
        except OSError:
            raise BenchError(f"{self.name}: ngspice ended early, see {self.log_path}") from None
        answer = []
        for line in self.process.stdout:
            if line.strip() == self.MARK:
                break
            answer.append(line)
        else:
            self.close()
            raise BenchError(f"{self.name}: ngspice ended early or ran out of time, see {self.log_path}")
        text = "".join(answer)
        self.log.append(text)
        self.log_path.write_text("".join(self.log))
        if re.search(r"timestep too small", text, re.I) or FAILED.search(text):
            raise BenchError(f"{self.name}: ngspice failed, see {self.log_path}")
        return text

    def close(self):
        self.timer.cancel()
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            try:
                self.process.wait(60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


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


def trim_at_test(folder, header, netlist):
    """The strength trim of a tester, on held operating points at 27 C and
    nominal supplies in one ngspice session: code, its current above idle and
    the step. The bits and inject are set by altering their sources."""
    params = f"{code_params(0)} t1=0 t0=0 load_scale=0"
    text = deck("trim", header, netlist, params, inject_drive("0"), trim=True)

    with Session(folder, "trim", text) as session:
        def vddh_current(code, hold):
            bits = [f"alter vstrength{bit} = {((code >> bit) & 1) * TRIM_VDD}" for bit in range(STRENGTH_BITS)]
            answer = session.ask(bits + [f"alter vfire = {hold * TRIM_VDD}", "op", "print i(vboard_vddh)"])
            return -printed(answer, "i(vboard_vddh)")

        idle = vddh_current(0, 0)
        return trim(lambda code: vddh_current(code, 1) - idle)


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
