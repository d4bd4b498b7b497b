#!/usr/bin/env python3
"""Types out blocks/clock_generator.spice on stdout; arguments: unit L, slow-NMOS L, MIM side (um)."""
import sys

UNIT_L = float(sys.argv[1]) if len(sys.argv) > 1 else 0.36
SLOW_L = float(sys.argv[2]) if len(sys.argv) > 2 else 1.5
MIM = float(sys.argv[3]) if len(sys.argv) > 3 else 5.6
SPLIT = len(sys.argv) > 4
GROUPS = []
group = "main"
out = []
count = {}


def jn(w):
    return f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"


def dev(kind, d, g, s, w, l):
    if SPLIT and kind == "p":
        d = f"vdd_{group}" if d == "vdd" else d
        s = f"vdd_{group}" if s == "vdd" else s
    body = "vss" if kind == "n" else (f"vdd_{group}" if SPLIT else "vdd")
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    key = kind
    count[key] = count.get(key, 0) + 1
    out.append(f"xm{kind}{count[key]} {d} {g} {s} {body} {model} w={w} l={l} {jn(w)}")


def inv(a, y, wn=0.42, wp=0.84, l=0.15):
    dev("p", y, a, "vdd", wp, l)
    dev("n", y, a, "vss", wn, l)


def nand(ins, y, wn=0.42, wp=0.84, l=0.15):
    for a in ins:
        dev("p", y, a, "vdd", wp, l)
    node = y
    for i, a in enumerate(ins):
        nxt = "vss" if i == len(ins) - 1 else f"{y}_n{i + 1}"
        dev("n", node, a, nxt, wn, l)
        node = nxt


def nor(ins, y, wn=0.42, wp=0.84, l=0.15):
    """Series PMOS from vdd; the last input listed sits next to the output."""
    node = "vdd"
    for i, a in enumerate(ins):
        nxt = y if i == len(ins) - 1 else f"{y}_p{i + 1}"
        dev("p", nxt, a, node, wp, l)
        node = nxt
    for a in ins:
        dev("n", y, a, "vss", wn, l)


def stage(a, rst, y, l=None):
    """Delay stage: NOR2 of signal and rst, minimum width."""
    nor([rst, a], y, wn=0.42, wp=0.42, l=l or UNIT_L)


def tap(node, y):
    """Tap inverter into the busy OR; its input load does not depend on the OR's state."""
    inv(node, y, wn=0.42, wp=0.42)


def nand_load(node):
    """Gate load equal to one input of a busy NAND."""
    dev("n", "vss", node, "vss", 0.42, 0.15)
    dev("p", "vdd", node, "vdd", 0.42, 0.15)


def or_load(node):
    """Tap replica with its own NAND-input load, so that both stages of a unit see the same load."""
    tap(node, f"{node}_tap")
    nand_load(f"{node}_tap")


def stage_load(node):
    """Gate load equal to the signal input of a delay stage."""
    dev("n", "vss", node, "vss", 0.42, UNIT_L)
    dev("p", "vdd", node, "vdd", 0.42, UNIT_L)


def c(text):
    global group
    group = text.split()[0].strip(",").replace("-", "_")
    if group not in GROUPS:
        GROUPS.append(group)
    out.append("")
    out.append("* " + text)


def tap_load(node):
    """Gate load a little above a tap inverter, so that w stays above 2 d."""
    dev("n", "vss", node, "vss", 0.64, 0.15)
    dev("p", "vdd", node, "vdd", 0.64, 0.15)


def wire(node):
    out.append(f"c{node} {node} vss 1f")


def unit(prefix, a, rst, y, copy=False):
    stage(a, rst, f"{prefix}a")
    if copy:
        tap_load(f"{prefix}a")
    else:
        or_load(f"{prefix}a")
    wire(f"{prefix}a")
    stage(f"{prefix}a", rst, y)
    if copy:
        tap_load(y)
    wire(y)


ports = "clks outp outn " + " ".join(f"rst{k}" for k in range(2, 11)) + " eoc clkc cmp clkr done vdd vss"
out.append("* Clock generator of the asynchronous SAR core, typed out by scripts/gen_clock_generator.py")
out.append(f".subckt clock_generator {ports}")
out.append("* Logic devices are n 0.42 and p 0.84 at L 0.15 (minimum, p at twice n) unless noted.")

c("late copy of clks")
out.append("* Only the falling edge is slow, so clkc stays low until the sampling switch has opened.")
out.append(f"* The L {SLOW_L} NMOS discharges the MIM capacitor, and an NMOS fall moves least over")
out.append("* the corners in the NOR2 delay table, so t_first stays above 1.5 ns at ff_hot.")
inv("clks", "clks_b")
out.append(f"* slow pull-down, L {SLOW_L}, into about {2 * MIM * MIM + 0.6 * MIM:.0f} fF")
dev("p", "clks_dly", "clks_b", "vdd", 0.84, 0.15)
dev("n", "clks_dly", "clks_b", "vss", 0.42, SLOW_L)
out.append(f"xcdly clks_dly vss sky130_fd_pr__cap_mim_m3_1 w={MIM} l={MIM}")
nor(["clks_dly", "clks"], "clks_late_b")
inv("clks_late_b", "clks_late")

c("resolved-output detect")
inv("outp", "outp_b")
inv("outn", "outn_b")
nand(["cnb", "outn_b", "outp"], "setp_b")
nand(["cpb", "outp_b", "outn"], "setn_b")

c("decision latch")
nand(["setp_b", "cpb"], "cp")
nand(["cp", "clear_b"], "cpb")
nand(["setn_b", "cnb"], "cn")
nand(["cn", "clear_b"], "cnb")
nand(["cpb", "cnb"], "valid")

c("cmp driver, double width for about 20 fF of flop inputs")
inv("cpb", "cmp", wn=0.84, wp=1.68)

c("t_setup, four inverters, the last at double width for the 40 fF clkr net")
inv("valid", "setup1")
inv("setup1", "setup2")
inv("setup2", "setup3", wn=0.42, wp=0.84)
inv("setup3", "clkr", wn=0.84, wp=1.68)

c("one-shot")
out.append("* The width comes from two copies of a unit, so w tracks 2 d at every corner. Their")
out.append("* dummy gates are a little wider than a tap inverter to keep w above 2 d. Wire is 1 fF")
out.append("* a node, as in the units.")
unit("shot1", "clkr", "vss", "shot2", copy=True)
unit("shot3", "shot2", "vss", "shot4", copy=True)
nand(["shot4", "clkr"], "shot_b")
nand(["shot_b", "clkr"], "pulse_b")
inv("pulse_b", "pulse")

c("latch clear")
out.append("* The latch clears when the one-shot has ended and u1 has fallen again, that is when the")
out.append("* trailing edge leaves u1, so cmp is held w + d past clkr. Clks holds it clear too.")
inv("shot_b", "shot_late")
out.append("* AOI21")
dev("p", "clear_b_p", "clks", "vdd", 0.84, 0.15)
dev("p", "clear_b", "shot_late", "clear_b_p", 0.84, 0.15)
dev("p", "clear_b", "u1_tap", "clear_b_p", 0.84, 0.15)
dev("n", "clear_b", "clks", "vss", 0.42, 0.15)
dev("n", "clear_b", "shot_late", "clear_b_n", 0.42, 0.15)
dev("n", "clear_b_n", "u1_tap", "vss", 0.42, 0.15)

c("delay units")
out.append(f"* NOR2 stages at W 0.42 L {UNIT_L} both devices, about 0.29 ns a stage into 5 fF at tt")
out.append("* (NOR2 delay table), so d is about 0.6 ns. The first stage of each unit carries a")
out.append("* replica of the tap inverter and its load, so that both stages see the same load.")
out.append("* Every unit node has 1 fF of wire (10 um of met1 at 0.1 fF/um).")
for k in range(1, 11):
    c(f"unit u{k}" + (", never reset" if k == 1 else ""))
    src = "pulse" if k == 1 else f"u{k - 1}"
    unit(f"u{k}", src, "vss" if k == 1 else f"rst{k}", f"u{k}")
out.append("* next-unit dummy, so u10 sees the load of the others")
stage_load("u10")

c("busy OR")
out.append("* Each unit output reaches the OR through a small tap inverter, whose input load does")
out.append("* not depend on which other OR inputs are high.")
tap("pulse", "pulse_tap")
for k in range(1, 11):
    tap(f"u{k}", f"u{k}_tap")
out.append("* taps and NANDs at n 0.42 p 0.42, so each unit sees a small load")
nand(["pulse_tap", "u1_tap", "u2_tap", "u3_tap"], "busy_first", wn=0.42, wp=0.42)
nand(["u4_tap", "u5_tap", "u6_tap", "u7_tap"], "busy_second", wn=0.42, wp=0.42)
nand(["u8_tap", "u9_tap", "u10_tap"], "busy_third", wn=0.42, wp=0.42)
out.append("* three PMOS in series at p 1.26")
nor(["busy_first", "busy_second", "busy_third"], "idle", wp=1.26)
inv("idle", "busy")

c("clkc, last inverter at double width for the comparator clock")
out.append("* three PMOS in series at p 1.26")
nor(["eoc", "busy", "clks_late"], "clkc_pre", wp=1.26)
inv("clkc_pre", "clkc_b")
inv("clkc_b", "clkc", wn=0.84, wp=1.68)

out.append("")
out.append("* done")
out.append("* Valid is in done's NOR as well, because eoc and busy both rise just after the tenth")
out.append("* clkr and valid is high before either of them.")
inv("eoc", "eoc_b")
nor(["valid", "busy", "eoc_b"], "done_pre", wp=1.26)
inv("done_pre", "done_b")
inv("done_b", "done", wn=0.42, wp=0.84)
out.append("")
out.append(".ends clock_generator")
text = "\n".join(out)
if SPLIT:
    text = text.replace("done vdd vss", "done vdd vss " + " ".join(f"vdd_{g}" for g in GROUPS), 1)
    print("* groups: " + " ".join(GROUPS), file=sys.stderr)
print(text)
