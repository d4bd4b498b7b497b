"""Decks for the project's command benches, run through ngspice in batch mode."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

from . import rawfile

ROOT = Path(__file__).resolve().parents[1]


class SimulationError(RuntimeError):
    pass


def environment():
    """Corner, header and netlist that signoff hands a command bench."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vref": float(os.environ.get("SIGNOFF_VREF", "1.2")),
        "corner": os.environ["SIGNOFF_CORNER"],
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def supplies(clock=None):
    """Reference, supply and sample clock as the bench conditions give them.

    clks is low in the operating point and rises at the start, so the bootstrap capacitors start
    charged, as they are after a clock that has been running, and the first sampling edge is at
    250 ns. clock replaces the 2 MHz source with another one from clksext.
    """
    clock = clock or "vclks clksext 0 pulse(0 {vdd} 0 0.2n 0.2n 249.8n 500n)"
    return f"""
vsupply vddsrc 0 {{vdd}}
rsupply vddsrc vdd 1
vrefsrc vrefext 0 {{vref}}
rref vrefext vrefbond 10
lref vrefbond vref 1n
{clock}
rclks clksext clks 50
"""


def trim_pins(code):
    """Static trim code behind 1 kohm on each pin."""
    lines = [f"vtrim{bit} trimsrc{bit} 0 {{vdd*{(code >> bit) & 1}}}\nrtrim{bit} trimsrc{bit} trim{bit} 1k"
             for bit in range(5)]
    return "\n".join(lines) + "\n"


def staircase(levels, period=500e-9, start=0.0, edge=10e-9, first_change=10e-9):
    """PWL points holding one level per clks period, changing early in the tracking phase."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], 1):
        at = start + index * period + first_change
        points.append((at, levels[index - 1]))
        points.append((at + edge, level))
    return " ".join(f"{time:.6e} {value:.7f}" for time, value in points)


# Step guard. While the comparator's latch is still near balance, ngspice's error control lets
# its step grow to a few tenths of a nanosecond, and one such step through the regeneration can
# flip a decision or step over a whole strobe. At each sampling edge, and while the comparator is
# strobed and neither output has risen, a sine on a node of its own, which nothing else touches,
# holds the step near 40 ps. Reltol stays at 3e-4, because at 1e-3 the top plates are solved only
# to about 0.3 mV and codes near a transition moved by one LSB.
#
# The guard's step goes as sqrt(trtol * reltol) over its frequency. Decks with the guard run at
# trtol 14, so outside the guard the truncation tolerance (trtol times reltol) is 4.2e-3, still
# below ngspice's own 7e-3. The frequency is scaled to give the step that 2 GHz gave at trtol 7,
# the lowest frequency at which the comparator alone resolved ±0.25 mV at every corner. The sine's
# period must stay longer than the steps that lead into a strobe, or the error control never sees
# it (doc/notes/benches-step-guard.md).
RELTOL = 3e-4
GUARD_TRTOL = 14
GUARD_HZ = 2e9 * math.sqrt(GUARD_TRTOL / 7)


def high(node):
    """0 below 3/8 of vdd and 1 above 5/8, linear between.

    A step at vdd/2 cost about 4% more Newton iterations in a conversion.
    """
    return f"min(max(4 * v({node}) / {{vdd}} - 1.5, 0), 1)"


def undecided_strobe(core):
    """1 while the comparator of the core instance core is strobed and neither output has risen."""
    return f"{high(core + '.clkc')} * (1 - {high(core + '.outp')}) * (1 - {high(core + '.outn')})"


def step_guard(active):
    """A sine that holds the time step short while the expression active is 1, with the trtol
    that its frequency was chosen for.

    It is a current into a capacitor, so that the node stays continuous when active switches.
    """
    return (f".option trtol={GUARD_TRTOL}\n"
            f"bguard 0 guard i = {active} * 1m * sin({2 * math.pi * GUARD_HZ:.6g} * time)\n"
            "cguard guard 0 1p\nrguard guard 0 100k\n")


def converter_guard(core="xadc.xcore"):
    """The step guard of a converter deck: 2.5 ns from each sampling edge of the 2 MHz clock, and
    every strobe of the core instance core until the comparator has decided."""
    return ("vsampling sampling 0 pulse(0 1 249.5n 0.1n 0.1n 2n 500n)\n"
            + step_guard(f"(v(sampling) + {undecided_strobe(core)})"))


def run(env, name, body, saves, stop_ns, step_ns=5, reltol=RELTOL):
    """Write and run one deck in the bench folder; return its waveforms."""
    options = f"klu reltol={reltol:g}"
    folder = env["folder"]
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    if raw.exists():
        raw.unlink()
    deck.write_text(
        f"{name}\n"
        f".include \"{env['header']}\"\n"
        f".include \"{env['netlist']}\"\n"
        f".include \"{ROOT / 'blocks' / 'sar_adc.spice'}\"\n"
        f"{body}\n"
        f".save {' '.join(saves)}\n"
        f".option {options}\n"
        f".tran {step_ns}n {stop_ns}n\n"
        ".control\nset num_threads=1\nrun\n"
        f"write {raw.name}\n.endc\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for pattern in (r"^\s*Error", r"simulation\(s\) aborted", r"Transient op failed", r"timestep too small"):
        match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if match:
            raise SimulationError(f"{name}: ngspice reported '{match.group(0).strip()}', see {log}")
    if not raw.exists():
        raise SimulationError(f"{name}: no waveform written, see {log}")
    waves = rawfile.read(raw)
    rawfile.require(waves, saves)
    waves["_cpu_s"] = cpu
    return waves


class Session:
    """One ngspice process in pipe mode. The circuit is set up once, and a mismatch sample keeps
    its draw, while sources are altered and the transient is run again."""

    ERRORS = (r"^\s*Error", r"simulation\(s\) aborted", r"Transient op failed", r"timestep too small",
              r"no such vector", r"unknown parameter", r"could not find")

    def __init__(self, env, name, body, saves, options):
        self.folder = env["folder"]
        self.name = name
        deck = self.folder / f"{name}.sp"
        deck.write_text(
            f"{name}\n"
            f".include \"{env['header']}\"\n"
            f".include \"{env['netlist']}\"\n"
            f".include \"{ROOT / 'blocks' / 'sar_adc.spice'}\"\n"
            f"{body}\n"
            f".save {' '.join(saves)}\n"
            f".option {options}\n"
            ".end\n")
        self.log = open(self.folder / f"{name}.log", "w")
        self.cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.runs = 0
        self.saves = " ".join(saves)
        self.command("set num_threads=1")
        self.command(f"source {deck.name}")
        # an interactive transient keeps every node unless told otherwise
        self.command(f"save {self.saves}")

    def command(self, line):
        """Send one control line and return what ngspice printed for it."""
        self.count += 1
        marker = f"@@done{self.count}"
        try:
            self.process.stdin.write(f"{line}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise SimulationError(f"{self.name}: ngspice has exited, see {self.log.name}") from error
        printed = []
        for text in self.process.stdout:
            self.log.write(text)
            if text.strip() == marker:
                break
            printed.append(text)
        else:
            raise SimulationError(f"{self.name}: ngspice stopped during '{line}', see {self.log.name}")
        joined = "".join(printed)
        for pattern in self.ERRORS:
            match = re.search(pattern, joined, re.MULTILINE | re.IGNORECASE)
            if match:
                raise SimulationError(f"{self.name}: ngspice reported '{match.group(0).strip()}' "
                                      f"for '{line}', see {self.log.name}")
        return joined

    def alter(self, name, value):
        """A DC value, or a PWL list of (time, value) pairs."""
        if isinstance(value, (list, tuple)):
            points = " ".join(f"{time:.6e} {level:.6f}" for time, level in value)
            self.command(f"alter @{name}[pwl] = [ {points} ]")
        else:
            self.command(f"alter {name} dc = {value:.9f}")

    def tran(self, step_ns, stop_ns):
        """Run the transient from a new operating point and return the saved waveforms."""
        self.runs += 1
        raw = self.folder / f"{self.name}.raw"
        if raw.exists():
            raw.unlink()
        self.command(f"tran {step_ns}n {stop_ns}n")
        self.command(f"write {raw.name} {self.saves}")
        self.command("destroy all")
        if not raw.exists():
            raise SimulationError(f"{self.name}: run {self.runs} wrote no waveform, see {self.log.name}")
        return rawfile.read(raw)

    def close(self):
        """End ngspice and return its CPU seconds."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        rest = self.process.stdout.read()
        self.log.write(rest)
        status = self.process.wait()
        self.log.close()
        if status != 0:
            raise SimulationError(f"{self.name}: ngspice exited with {status}, see {self.log.name}")
        return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - self.cpu_before

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is not None:
            self.process.kill()
            self.process.wait()
            self.log.close()
            return False
        self.cpu = self.close()
        return False


def front_end(rst, eoc):
    """Switches, arrays, drivers, core and decap without the logic; rst and eoc name the nets
    that hold the core's reset pins, and the logic's pins carry their estimated loads."""
    resets = " ".join([rst] * 9)
    return f"""
xswp vinp topp clks vdd 0 bootstrap_switch
xswn vinn topn clks vdd 0 bootstrap_switch
xdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref 0 cdac
xdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0 cdac
xdrvp dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref 0 dac_driver
xdrvn dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0 dac_driver
xcore vdd 0 vref clks topp topn trim0 trim1 trim2 trim3 trim4
+ {resets} {eoc} cmp clkr done sar_core
xdecap vref 0 vref_decap
ccmp cmp 0 20f
cclkr clkr 0 40f
cdone done 0 4f
"""


CONVERTER_SAVES = [
    "v(vinpext)", "v(vinnext)", "v(clks)", "v(vref)", "v(drdy)",
    *[f"v(d{bit})" for bit in range(10)],
    "v(xadc.topp)", "v(xadc.topn)", "v(xadc.cmp)", "v(xadc.clkr)", "v(xadc.done)", "v(xadc.eoc)",
    "v(xadc.dp7)", "v(xadc.dn7)", "v(xadc.xcore.clkc)", "v(xadc.xcore.xclk_busy)",
    "v(xadc.xcore.xclk_u1)", "v(xadc.xcore.xclk_u2)", "v(xadc.xcore.xclk_u10)",
    "i(vsupply)", "i(vrefsrc)",
]
DRIVE_SAVES = [f"v(xadc.{side}{bit})" for side in ("dp", "dn") for bit in range(9)]


def converter_body(inputs, trim, common_mode=0.6):
    """Whole converter with one differential input level per clks period."""
    vinp = [common_mode + x / 2 for x in inputs]
    vinn = [common_mode - x / 2 for x in inputs]
    loads = "\n".join(f"cd{bit} d{bit} 0 10f" for bit in range(10))
    return (supplies() + trim_pins(trim) + converter_guard()
            + f"vinpsrc vinpext 0 pwl({staircase(vinp)})\n"
            + f"vinnsrc vinnext 0 pwl({staircase(vinn)})\n"
            + "rinp vinpext vinp 500\nrinn vinnext vinn 500\n"
            + "xadc vdd 0 vref vinp vinn clks trim0 trim1 trim2 trim3 trim4 "
            + "d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 drdy sar_adc\n"
            + loads + "\ncdrdy drdy 0 10f\n")
