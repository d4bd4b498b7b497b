#!/usr/bin/env python3
"""Draws the SAR core, blocks/sar_core.spice and what it includes, as build/layout/sar_core.gds."""

import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# drawing rules in use
SD = 0.29             # source or drain region, one contact with 0.06 either side
STUB = 0.28           # met2 stub, encloses via2 by 0.04
PIN_PITCH = 0.44      # least distance between two stubs
SHARE = 0.14          # pins of one net this close share a stub, which overlaps by half its width
ZONE = 1.5            # no other port climbs this close to a straight stub
TRACK = 0.33          # met3 track, encloses via2 by 0.065
TRACK_PITCH = 0.66
CHANNEL_PITCH = 1.0   # top channel, twice the slices' spacing, since long tracks couple mostly sideways
BAR_PITCH = 0.46
RAIL = 0.48
TOP_INSET = 1.0       # the vdd rail's taps end this far from a slice's sides
VSS_TAP_INSET = 0.135 # the vss rail's tap ends this far from a slice's sides: its psdm encloses it by 0.125 and
                      # the taps of two slices side by side stay the 0.27 apart that diffusion and tap need
DIFF_FROM_RAIL = 1.4  # rail edge to the diffusion of a device, room for its lower gate pad
FINGER_MAX = {"n": 1.0, "p": 1.5, "pair_input": 3.0, "pair_latch": 1.5}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Pen:
    """Draws boxes into a cell, shifted and optionally mirrored in y."""

    def __init__(self, cell, dx=0.0, dy=0.0, flip=False):
        self.cell, self.dx, self.dy, self.flip = cell, dx, dy, flip

    def box(self, layer, x0, y0, x1, y1):
        if self.flip:
            y0, y1 = -y0, -y1
        x0, x1 = sorted((x0 + self.dx, x1 + self.dx))
        y0, y1 = sorted((y0 + self.dy, y1 + self.dy))
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=kind))


def label(cell, layer, text, x, y):
    number, kind = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


# netlist

def read_subcircuits(path, found=None):
    found = {} if found is None else found
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    current = None
    for line in lines:
        line = re.split(r"\s\$\s|\s\$$", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_subcircuits(Path(path).parent / words[1].strip('"'), found)
        elif keyword == ".subckt":
            current = words[1]
            found[current] = {"ports": words[2:], "lines": []}
        elif keyword == ".ends":
            current = None
        elif current:
            found[current]["lines"].append(words)
    return found


def parse_element(words):
    nets = [w for w in words[1:] if "=" not in w]
    params = dict(w.split("=") for w in words[1:] if "=" in w)
    return nets[:-1], nets[-1], {k: float(v) for k, v in params.items() if re.match(r"^[0-9.eE+-]+$", v)}


def flatten(subcircuits, name, mapping, prefix, devices, units, keep="delay_unit"):
    """Devices of a subcircuit with top-level net names; instances of `keep` stay whole."""
    def net(n):
        if n in mapping:
            return mapping[n]
        return n if n in ("vdd", "vss") else prefix + n

    for words in subcircuits[name]["lines"]:
        nets, model, params = parse_element(words)
        nets = [net(n) for n in nets]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], nets))
            if model == keep:
                units.append({"name": prefix + words[0], "ports": inner, "after": len(devices)})
            else:
                flatten(subcircuits, model, inner, prefix + words[0] + "/", devices, units, keep)
        elif model.startswith("sky130_fd_pr__cap_mim"):
            devices.append({"name": prefix + words[0], "kind": "cap", "top": nets[0], "bottom": nets[1],
                            "w": params["w"], "l": params["l"]})
        elif model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
            kind = "n" if "nfet" in model else "p"
            drain, gate, source, body = nets
            if body != ("vss" if kind == "n" else "vdd"):
                sys.exit(f"{words[0]}: body on {body}, the slices tie it to the rail")
            devices.append({"name": prefix + words[0], "kind": kind, "d": drain, "g": gate, "s": source,
                            "w": params["w"], "l": params["l"], "nf": int(params.get("nf", 0))})
        else:
            sys.exit(f"{prefix}{words[0]}: no drawing for {model}")
    return devices, units


# devices

class Tile:
    """A row of fingers on one diffusion: regions[i] left of gates[i], regions[i + 1] right of it.

    Drawn with its pins on top; the PMOS tier mirrors it. The first gate net has its pad at the
    top left, a second one a pad at the bottom right and a met1 riser to the pins' side. A
    balanced tile gives both gate nets a riser and its pin on the rail side, and `flip` mirrors
    a tile left to right.
    """

    def __init__(self, kind, regions, gates, w, l, name="", internal=(), first=None, flip=False, balanced=False):
        self.kind, self.regions, self.gates, self.name = kind, regions, gates, name
        self.internal = set(internal)
        self.flip, self.balanced = flip, balanced
        self.w, self.l = snap(w), snap(l)
        self.rail = "vss" if kind == "n" else "vdd"
        self.pitch = self.l + SD
        self.length = len(gates) * self.pitch + SD
        names = sorted(dict.fromkeys(gates), key=lambda n: n != first)
        if len(names) > 2:
            sys.exit(f"{name}: more than two gate nets on one diffusion")
        self.gate_a = names[0]
        self.gate_b = names[1] if len(names) > 1 else None
        self.bars = list(dict.fromkeys(n for n in regions if n != self.rail and n not in self.internal))
        if balanced:
            # the shared source's bar between the two drains' bars, so it couples alike to both
            self.bars = [self.bars[1], self.bars[0], *self.bars[2:]]
        self.right = self.length + (0.80 if self.gate_b else 0.30)
        self.left = self.length - self.right if balanced else -0.55
        if flip:
            self.left, self.right = self.length - self.right, self.length - self.left
        self.height = self.w + 0.80 + len(self.bars) * BAR_PITCH
        self.pins = self._pins()

    def strip_x(self, index):
        return index * self.pitch + SD / 2

    def bar_y(self, index):
        return self.w + 0.80 + index * BAR_PITCH + 0.16

    def _pins(self):
        # a balanced pair has both gate pins on the rail side, at mirrored places
        if self.balanced:
            pins = [(self.gate_a, -0.325, -0.485), (self.gate_b, self.length + 0.325, -0.485)]
        else:
            pins = [(self.gate_a, -0.325, self.w + 0.485)]
            if self.gate_b:
                pins.append((self.gate_b, self.length + 0.335, self.w + 0.485))
        strips = list(range(len(self.regions)))
        if self.balanced:
            strips.sort(key=lambda i: abs(self.strip_x(i) - self.length / 2))
        for index, net in enumerate(self.bars):
            for strip in strips:
                x = self.strip_x(strip)
                if self.regions[strip] == net and all(abs(x - p[1]) >= PIN_PITCH - 1e-6 for p in pins):
                    pins.append((net, x, self.bar_y(index)))
                    break
            else:
                sys.exit(f"{self.name}: no free pin place for {net}")
        if self.flip:
            pins = [(net, self.length - x, y) for net, x, y in pins]
        return pins

    def draw(self, pen, x0):
        w, l, length = self.w, self.l, self.length

        def box(layer, a, b, c, d):
            if self.flip:
                a, c = length - c, length - a
            pen.box(layer, x0 + a, b, x0 + c, d)

        box("diff", 0, 0, length, w)
        count = max(1, int((w - 0.25) / 0.34 + 1e-6) + 1)
        first = (w - 0.17 - (count - 1) * 0.34) / 2
        for index, net in enumerate(self.regions):
            if net in self.internal:
                continue
            x = self.strip_x(index)
            for k in range(count):
                y = first + k * 0.34
                box("licon", x - 0.085, y, x + 0.085, y + 0.17)
            bottom, top = first - 0.08, first + (count - 1) * 0.34 + 0.25
            if self.balanced:
                # each strip crosses the second gate's bar as it crosses the first's
                bottom = -0.6
            if net == self.rail:
                box("li", x - 0.085, -DIFF_FROM_RAIL + RAIL - 0.1, x + 0.085, top)
            else:
                bar = self.bar_y(self.bars.index(net))
                box("li", x - 0.085, bottom, x + 0.085, bar + 0.085)
                box("mcon", x - 0.085, bar - 0.085, x + 0.085, bar + 0.085)

        for index, net in enumerate(self.bars):
            xs = [self.strip_x(i) for i, n in enumerate(self.regions) if n == net]
            y = self.bar_y(index)
            box("met1", min(xs) - 0.145, y - 0.16, max(xs) + 0.145, y + 0.16)

        a_right = 0.0
        for index, net in enumerate(self.gates):
            x = SD + index * self.pitch
            if net == self.gate_a:
                box("poly", x, -0.13, x + l, w + 0.52)
                a_right = x + l
            else:
                box("poly", x, -0.52, x + l, w + 0.13)
        box("poly", -0.49, w + 0.35, a_right, w + 0.52)
        box("poly", -0.49, w + 0.35, -0.16, w + 0.62)
        box("licon", -0.41, w + 0.40, -0.24, w + 0.57)
        box("npc", -0.51, w + 0.30, -0.14, w + 0.67)
        box("li", -0.41, w + 0.30, -0.24, w + 0.67)
        box("mcon", -0.41, w + 0.40, -0.24, w + 0.57)
        box("met1", -0.485, w + 0.325, -0.165, w + 0.645)
        if self.gate_b:
            b_left = min(SD + i * self.pitch for i, n in enumerate(self.gates) if n == self.gate_b)
            pad = length + 0.335
            if self.balanced:
                # the second gate's bar, pad and riser are the first's turned by 180 degrees
                b_left, pad = length - a_right, length + 0.325
                box("met1", -0.485, -0.655, -0.165, w + 0.645)
            box("poly", b_left, -0.52, pad + 0.165, -0.35)
            box("poly", pad - 0.165, -0.62, pad + 0.165, -0.35)
            box("licon", pad - 0.085, -0.57, pad + 0.085, -0.40)
            box("npc", pad - 0.185, -0.67, pad + 0.185, -0.30)
            box("li", pad - 0.085, -0.67, pad + 0.085, -0.30)
            box("mcon", pad - 0.085, -0.57, pad + 0.085, -0.40)
            box("met1", pad - 0.16, -0.655, pad + 0.16, w + 0.645)


def fingers(width, most):
    return max(1, math.ceil(width / most - 1e-9))


def single_tile(device):
    count = device["nf"] or fingers(device["w"], FINGER_MAX[device["kind"]])
    regions = [device["s"] if i % 2 == 0 else device["d"] for i in range(count + 1)]
    return Tile(device["kind"], regions, [device["g"]] * count, device["w"] / count, device["l"], device["name"])


def chained_tiles(devices, uses, first=None):
    """Single-finger devices of one kind and size that share a source or drain, on one diffusion.

    A net that only joins two such devices gets no contact. `uses` counts every terminal and
    port on each net. A gate on `first` takes the pad at the tile's left end.
    """
    chains = []
    for device in devices:
        chain = chains[-1] if chains else None
        big = device["w"] > FINGER_MAX[device["kind"]] or device["nf"] > 1
        if big or not chain or chain["big"] or \
                (chain["kind"], chain["w"], chain["l"]) != (device["kind"], device["w"], device["l"]) or \
                len(set(chain["gates"] + [device["g"]])) > 2:
            chains.append({"kind": device["kind"], "w": device["w"], "l": device["l"], "names": [device["name"]],
                           "regions": [device["s"], device["d"]], "gates": [device["g"]],
                           "big": big, "device": device})
            continue
        regions, gates = chain["regions"], chain["gates"]
        if device["s"] == regions[-1] or device["d"] == regions[-1]:
            regions.append(device["d"] if device["s"] == regions[-1] else device["s"])
            gates.append(device["g"])
        elif device["s"] == regions[0] or device["d"] == regions[0]:
            regions.insert(0, device["d"] if device["s"] == regions[0] else device["s"])
            gates.insert(0, device["g"])
        else:
            chains.append({"kind": device["kind"], "w": device["w"], "l": device["l"], "names": [device["name"]],
                           "regions": [device["s"], device["d"]], "gates": [device["g"]], "big": False,
                           "device": device})
            continue
        chain["names"].append(device["name"])
    tiles = []
    for chain in chains:
        if chain["big"]:
            tiles.append(single_tile(chain["device"]))
            continue
        inner = chain["regions"][1:-1]
        internal = {n for n in inner if inner.count(n) == 1 and uses.get(n, 0) == 2}
        tiles.append(Tile(chain["kind"], chain["regions"], chain["gates"], chain["w"], chain["l"],
                          "+".join(chain["names"]), internal, first))
    return tiles


def pair_tile(first, second, order, most):
    """Two devices on a shared source, in groups of two fingers around a drain.

    A finger count given in the netlist (nf, the same on both) is kept, and must fill the groups.
    """
    groups = math.ceil(first["w"] / (2 * most) - 1e-9)
    if first["nf"] or second["nf"]:
        needed = 4 if order == "common_centroid" else 2
        if first["nf"] != second["nf"] or first["nf"] % needed:
            sys.exit(f"{first['name']}, {second['name']}: nf {first['nf']} and {second['nf']}, "
                     f"a multiple of {needed} on both is needed")
        groups = first["nf"] // 2
    elif order == "common_centroid":
        groups = 2 * math.ceil(groups / 2)
    sequence = ("ABBA" * groups)[:2 * groups] if order == "common_centroid" else "AB" * groups
    regions, gates = [first["s"]], []
    for letter in sequence:
        device = first if letter == "A" else second
        regions += [device["d"], device["s"]]
        gates += [device["g"], device["g"]]
    finger = first["w"] / (2 * groups)
    return Tile(first["kind"], regions, gates, finger, first["l"], first["name"] + "+" + second["name"])


def dummy_tile(kind, w, l, flip=False):
    rail = "vss" if kind == "n" else "vdd"
    return Tile(kind, [rail, rail], [rail], w, l, "dummy", flip=flip)


# slices

def pair_up(spans, pairs):
    """Stretches both nets of each pair in `spans` (net -> x list) over their common span."""
    for first, second in pairs:
        if first in spans and second in spans:
            low, high = min(spans[first] + spans[second]), max(spans[first] + spans[second])
            spans[first] += [low, high]
            spans[second] += [low, high]


def assign_tracks(spans, gap=0.8):
    """Left-edge packing of net spans (net, left, right) onto tracks; returns net -> track."""
    ends, track_of = [], {}
    for net, left, right in sorted(spans, key=lambda s: s[1]):
        for index, end in enumerate(ends):
            if end + gap <= left:
                ends[index] = right
                track_of[net] = index
                break
        else:
            track_of[net] = len(ends)
            ends.append(right)
    return track_of


class Slice:
    """Tiles of one block between the rails, the tracks that join them and their ports at the top edge.

    A net named as `left` or `right` runs on the edge track, at one height in every slice of a
    chain, out to that side, where the abutting slice's edge track meets it. The delay units
    chain that way, and a unit's output that is both `left` and `right` of a slice with no pin on
    it crosses that slice on the edge track. A net named in `straight` has one PMOS pin on the rail side, and its stub
    climbs from there to the top edge with no track, past no other net's stub or track. The
    nets of `pairs` run on tracks of equal length in a stack that mirrors each pair's first net
    onto its second, the first pair outermost. A pair in `shielded` has an empty track either
    side of each net, and other ports climb no closer than ZONE to its ports.
    """

    def __init__(self, name, tiles, ports, left=None, right=None, straight=(), pairs=(), shielded=()):
        self.name, self.tiles, self.left, self.right = name, tiles, left, right
        self.straight = [net for net in straight if net in ports]
        self.places, pins = [], []

        rail_pins = sorted({net for tile in tiles for net, _, _ in tile.pins if net in ("vdd", "vss")})
        x = TOP_INSET + 0.3
        for net in rail_pins:
            pins.append((net, x, "rail"))
            x += PIN_PITCH
        ends = {"n": x, "p": x}

        def clashes(x, tile):
            # pins of one net may share a stub; others keep a stub pitch apart
            return any(abs(x + px - other[1]) < PIN_PITCH - 1e-6 and
                       (net != other[0] or abs(x + px - other[1]) > SHARE + 1e-6)
                       for net, px, _ in tile.pins for other in pins)

        for tile in tiles:
            start = ends[tile.kind] - tile.left
            aligned = sorted(snap(other[1] - px) for net, px, _ in tile.pins for other in pins
                             if other[0] == net and other[1] - px >= start - 1e-6)
            x = start
            while clashes(x, tile):
                x = snap(x + 0.05)
            x = min([a for a in aligned if a < x and not clashes(a, tile)] + [x])
            self.places.append(x)
            pins += [(net, x + px, tile.kind, py) for net, px, py in tile.pins]
            ends[tile.kind] = x + tile.right

        # a port climbs to the top edge in a free column within its net's reach, or else past
        # the tiles; on a PMOS pin of its own net it needs no column of its own
        end = max(ends.values()) + 0.3
        self.port_x = {}
        for net in self.straight:
            own = [p for p in pins if p[0] == net]
            if len(own) != 1 or own[0][2] != "p":
                sys.exit(f"{name}: {net} needs exactly one PMOS pin to climb straight")
            self.port_x[net] = own[0][1]
        xs = list(self.port_x.values())
        self.zone = (min(xs) - ZONE, max(xs) + ZONE) if xs else None
        paired = [net for pair in shielded for net in pair if net in ports]
        for net in paired + [n for n in ports if n not in paired]:
            if net in self.straight:
                continue
            guarded = [x for n, x in self.port_x.items() if n in paired or n in self.straight]
            own = [p[1] for p in pins if p[0] == net]
            low, high = (min(own), max(own)) if own else (end, end)
            if net == "vdd":
                low, high = TOP_INSET + 0.3, end - TOP_INSET - 0.3
            choices = sorted({snap(p[1]) for p in pins if p[0] == net and p[2] == "p"} |
                             {snap(low + 0.05 * k) for k in range(int((high - low) / 0.05) + 1)},
                             key=lambda c: (not any(abs(c - p[1]) < 1e-6 and p[0] == net and p[2] == "p" for p in pins),
                                            abs(c - (low + high) / 2)))
            for x in choices:
                inset = TOP_INSET + 0.3 if net == "vdd" else 0.3
                if inset <= x <= end - inset and \
                        not (self.zone and self.zone[0] < x < self.zone[1]) and \
                        (net in paired or all(abs(x - g) >= ZONE for g in guarded)) and \
                        all(abs(x - p[1]) >= PIN_PITCH - 1e-6 or (p[0] == net and p[2] == "p" and abs(x - p[1]) < 1e-6)
                            for p in pins) and \
                        all(abs(x - other) >= PIN_PITCH - 1e-6 for other in self.port_x.values()):
                    self.port_x[net] = x
                    break
            else:
                self.port_x[net] = end
                end += PIN_PITCH
        self.width = snap(end + 0.6)
        self.pins = pins

        spans = {}
        for pin in pins:
            if pin[0] not in self.straight:
                spans.setdefault(pin[0], []).append(pin[1])
        for net, px in self.port_x.items():
            if net not in ("vdd", "vss") and net not in self.straight:
                spans.setdefault(net, []).append(px)
        edges = [n for n in (left, right) if n]
        self.pairs = [p for p in pairs if p[0] in spans and p[1] in spans and not set(p) & set(edges)]
        pair_up(spans, self.pairs)
        paired = [net for pair in self.pairs for net in pair]
        self.track_of = assign_tracks([(n, min(xs) - 0.4, max(xs) + 0.4) for n, xs in spans.items()
                                       if n not in edges and n not in paired])
        lower = []
        for first, second in self.pairs:
            lower += [None, first, None] if (first, second) in shielded else [first]
        partner = dict(self.pairs)
        self.stack = lower + [partner.get(net) for net in reversed(lower)]
        count = max(self.track_of.values(), default=-1) + 1
        for k, net in enumerate(self.stack):
            if net:
                self.track_of[net] = count + k
        count += len(self.stack)
        self.track_of = {n: k + (1 if edges else 0) for n, k in self.track_of.items()}
        # a unit's output that no tile uses crosses the slice on the edge track to the next unit
        self.through = left if left and left == right and left not in spans else None
        if left and right and not self.through and max(spans[left]) + 0.8 > min(spans[right]):
            sys.exit(f"{name}: {left} and {right} overlap on the edge track")
        for net in edges:
            self.track_of[net] = 0
        self.edge_spans = {}
        if self.through:
            self.edge_spans[left] = (0.0, self.width)
        else:
            if left:
                self.edge_spans[left] = (0.0, max(spans[left]))
            if right:
                self.edge_spans[right] = (min(spans[right]), self.width)
        self.tracks = max(list(self.track_of.values()) + [count + (1 if edges else 0) - 1]) + 1
        sides = {}
        for pin in pins:
            if pin[2] in ("n", "p") and pin[0] not in self.straight:
                sides.setdefault(self.track_of[pin[0]], []).append(1.0 if pin[2] == "p" else 0.0)
        self.p_share = {k: sum(v) / len(v) for k, v in sides.items()}
        if self.stack:
            # one share for the whole stack, so that it stays together and in its order
            share = sum(self.p_share[self.track_of[net]] for net in paired) / len(paired)
            for k in range(len(self.stack)):
                self.p_share[count + (1 if edges else 0) - len(self.stack) + k] = share + 1e-6 * k
        self.n_height = max([t.height for t in tiles if t.kind == "n"], default=0) + DIFF_FROM_RAIL
        self.p_height = max([t.height for t in tiles if t.kind == "p"], default=0) + DIFF_FROM_RAIL

    def draw(self, library, n_height):
        p_height = self.p_height
        cell = library.new_cell(self.name)
        width = self.width
        # The tracks lie over both tiers, nearest the middle, those of PMOS-heavy nets higher;
        # the devices use no met3, so the tiers only part by what the tracks need.
        gap = max(0.3, (self.tracks + 1) * TRACK_PITCH + 1.0 - n_height - p_height)
        edge_y = n_height + 0.15
        used = sorted(set(range(self.tracks)) - ({0} if self.edge_spans else set()))
        while True:
            # no track under a straight stub
            top = n_height + gap + p_height
            ceiling = min([top - 0.5] + [top - DIFF_FROM_RAIL - pin[3] - 0.185 - 0.3 - TRACK / 2
                                         for pin in self.pins if pin[0] in self.straight])
            # A unit's output that crosses the slice keeps a free track either side. Its extra
            # wire narrows the pulse, which a unit passes on a little more slowly on a heavier output.
            slots = sorted((k for k in range(-60, 61)
                            if 0.5 <= edge_y + k * TRACK_PITCH <= ceiling and not (k == 0 and self.edge_spans)
                            and not (abs(k) == 1 and self.through)),
                           key=lambda k: (abs(k), k))
            if len(slots) >= len(used):
                break
            gap += TRACK_PITCH
        self.top = snap(top)
        slots = sorted(slots[:len(used)])
        order = sorted(used, key=lambda k: self.p_share.get(k, 0.5))
        place = {track: edge_y + slot * TRACK_PITCH for track, slot in zip(order, slots)}
        if self.edge_spans:
            place[0] = edge_y
        bottom_pen, top_pen = Pen(cell), Pen(cell, 0, top, flip=True)

        # rails, taps, implants and well
        # The vss rail runs through every slice. Slices differ in height, so the vdd rail, its
        # taps, implants and well stop short of the sides and each slice exports vdd instead.
        # Each rail's tap stops short of the sides too, so that the slice's own implant encloses it.
        for pen, well, tap_implant, device_implant, height, inset, tap_inset in (
                (bottom_pen, False, "psdm", "nsdm", n_height, 0.0, VSS_TAP_INSET),
                (top_pen, True, "nsdm", "psdm", p_height, TOP_INSET, TOP_INSET)):
            pen.box("tap", tap_inset, 0, width - tap_inset, RAIL)
            pen.box("li", inset, 0, width - inset, RAIL)
            pen.box("met1", inset, 0, width - inset, RAIL)
            x = tap_inset + 0.25
            while x + 0.25 < width - tap_inset:
                pen.box("licon", x, 0.155, x + 0.17, 0.325)
                pen.box("mcon", x, 0.155, x + 0.17, 0.325)
                x += 0.5
            pen.box(tap_implant, max(0, inset - 0.125), -0.13, width - max(0, inset - 0.125), 0.61)
            pen.box(device_implant, max(0, inset - 0.3), 0.61, width - max(0, inset - 0.3), height)
            if well:
                pen.box("nwell", inset - 0.3, -0.2, width - inset + 0.3, height + 0.1)

        # devices
        for tile, x in zip(self.tiles, self.places):
            pen = Pen(cell, 0, DIFF_FROM_RAIL, False) if tile.kind == "n" else Pen(cell, 0, top - DIFF_FROM_RAIL, True)
            tile.draw(pen, x)

        # channel
        def track_y(net):
            return place[self.track_of[net]]

        spans = {}
        for pin in self.pins:
            net, x = pin[0], pin[1]
            if net in self.straight:
                py = top - DIFF_FROM_RAIL - pin[3]
                via(cell, "via", x, py)
                stub(cell, x, py, top)
                continue
            y = track_y(net)
            if pin[2] == "rail":
                rail_y = 0.24 if net == "vss" else top - 0.24
                via(cell, "via", x, rail_y)
                stub(cell, x, rail_y, y)
            else:
                kind, local = pin[2], pin[3]
                py = DIFF_FROM_RAIL + local if kind == "n" else top - DIFF_FROM_RAIL - local
                via(cell, "via", x, py)
                stub(cell, x, py, y)
            # a shared stub takes one via2, since two overlapping cuts are no legal via
            if not any(abs(x - other) <= SHARE + 1e-6 for other in spans.get(net, [])):
                via(cell, "via2", x, y)
            spans.setdefault(net, []).append(x)
        for net, x in self.port_x.items():
            if net in self.straight:
                continue
            if net in ("vdd", "vss"):
                rail_y = 0.24 if net == "vss" else top - 0.24
                via(cell, "via", x, rail_y)
                stub(cell, x, rail_y, top)
                continue
            y = track_y(net)
            via(cell, "via2", x, y)
            stub(cell, x, y, top)
            spans.setdefault(net, []).append(x)
        pair_up(spans, self.pairs)
        for net, xs in spans.items():
            y = track_y(net)
            left, right = min(xs) - 0.185, max(xs) + 0.185
            if right - left < 0.8:
                middle = (left + right) / 2
                left, right = middle - 0.4, middle + 0.4
            if net in self.edge_spans:
                low, high = self.edge_spans[net]
                left, right = (0.0, high + 0.185) if low == 0.0 else (low - 0.185, self.width)
            Pen(cell).box("met3", left, y - TRACK / 2, right, y + TRACK / 2)
        if self.through:
            Pen(cell).box("met3", 0.0, edge_y - TRACK / 2, self.width, edge_y + TRACK / 2)
        return cell


def via(cell, kind, x, y):
    pen = Pen(cell)
    if kind == "via":
        pen.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    elif kind == "via2":
        pen.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def stub(cell, x, y0, y1):
    """Met2 from a via at y0 to one at y1, long enough to enclose both."""
    low, high = sorted((y0, y1))
    Pen(cell).box("met2", x - STUB / 2, low - 0.185, x + STUB / 2, high + 0.185)


# capacitors

UNIT_PITCH = 3.7
UNIT_PITCH_Y = 4.6    # a capm keeps 1.34 um from any other plate, the lower plate's drop included
PLATE_DROP = 1.6     # bottom plate reaches below its unit for the row's met2 lines
LINE_PITCH = 0.42


def mirror(net):
    base = net.split("/")[-1]
    swapped = re.sub(r"p(\d*)$", r"n\1", base) if re.search(r"p\d*$", base) else re.sub(r"n(\d*)$", r"p\1", base)
    return net[: len(net) - len(base)] + swapped


def mim_unit(pen, x, y, side):
    """One unit centred at (x, y): capm over its met3 plate, via3 up to met4."""
    half = side / 2
    pen.box("met3", x - half - 0.14, y - half - 0.14 - PLATE_DROP, x + half + 0.14, y + half + 0.14)
    pen.box("capm", x - half, y - half, x + half, y + half)
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            pen.box("via3", x + dx - 0.1, y + dy - 0.1, x + dx + 0.1, y + dy + 0.1)


class CapBlock:
    """The trim capacitor array, mirrored about its centre, with a ring of dummies, and the delay capacitor.

    Drawn about its centre line at x = 0. The input tabs stand `reach` either side of it, over
    the input pair's gate pins, and the other pins step outwards until `free` accepts their x.
    """

    def __init__(self, library, caps, inputs, reach, free):
        self.cell = library.new_cell("sar_core_caps")
        self.pins = []
        pen = Pen(self.cell)
        trim = [c for c in caps if c["top"] in inputs]
        others = [c for c in caps if c["top"] not in inputs]
        side = snap(trim[0]["w"])
        if any(snap(c["w"]) != side or snap(c["l"]) != side for c in trim):
            sys.exit("trim capacitors must be equal square units")

        left_units = [c["bottom"] for c in trim if c["top"] == inputs[0]]
        right_units = [c["bottom"] for c in trim if c["top"] == inputs[1]]
        # wide and low, so that the block adds little to the core's height
        columns = 8
        rows = math.ceil(len(left_units) / columns)
        counts = {}
        for net in left_units:
            counts[net] = counts.get(net, 0) + 1
        order = sorted(counts, key=lambda n: (counts[n], n))
        right_counts = {}
        for net in right_units:
            right_counts[net] = right_counts.get(net, 0) + 1
        partner = {}
        spare = sorted(n for n in right_counts if n not in [mirror(m) for m in counts])
        for net in order:
            partner[net] = mirror(net) if mirror(net) in right_counts else spare.pop(0)
            if right_counts[partner[net]] != counts[net]:
                sys.exit(f"{net} and {partner[net]} differ in unit count")

        # smallest bits nearest the centre of each half
        places = sorted(((c, r) for c in range(columns) for r in range(rows)),
                        key=lambda p: ((p[0] - (columns - 1) / 2) ** 2 + (p[1] - (rows - 1) / 2) ** 2, p[1], p[0]))
        assignment, index = {}, 0
        for net in order:
            for _ in range(counts[net]):
                assignment[places[index]] = net
                index += 1

        # unit centres: dummy column, left half, right half, dummy column
        x0 = -(columns + 0.5) * UNIT_PITCH
        y0 = 3.0 + UNIT_PITCH_Y / 2

        def centre(column, row):
            return x0 + column * UNIT_PITCH, y0 + row * UNIT_PITCH_Y

        total_columns, total_rows = 2 * columns + 2, rows + 2
        for column in range(total_columns):
            for row in range(total_rows):
                x, y = centre(column, row)
                mim_unit(pen, x, y, side)
        edge = -x0 + UNIT_PITCH / 2
        trunks = []

        def outwards(x, step, count):
            places = []
            for _ in range(count):
                while not free(x):
                    x = snap(x + math.copysign(0.05, step))
                places.append(x)
                x = snap(x + step)
            return places

        # dummies: each top plate strapped to its own bottom plate, the plates joined around the ring
        ring_low, ring_high = centre(0, 0), centre(total_columns - 1, total_rows - 1)
        half = side / 2 + 0.14
        pen.box("met3", ring_low[0] - half, ring_low[1] - half - PLATE_DROP, ring_high[0] + half, ring_low[1] - half - PLATE_DROP + 0.6)
        pen.box("met3", ring_low[0] - half, ring_high[1] + half - 0.6, ring_high[0] + half, ring_high[1] + half)
        pen.box("met3", ring_low[0] - half, ring_low[1] - half - PLATE_DROP, ring_low[0] - half + 0.6, ring_high[1] + half)
        pen.box("met3", ring_high[0] + half - 0.6, ring_low[1] - half - PLATE_DROP, ring_high[0] + half, ring_high[1] + half)
        for column in range(total_columns):
            for row in range(total_rows):
                if column in (0, total_columns - 1) or row in (0, total_rows - 1):
                    x, y = centre(column, row)
                    pen.box("met4", x - 0.8, y - 0.8, x + 0.8, y + 0.8)
                    pen.box("via3", x - 0.1, y - half - PLATE_DROP + 0.15, x + 0.1, y - half - PLATE_DROP + 0.35)
                    pen.box("met4", x - 0.3, y - half - PLATE_DROP + 0.05, x + 0.3, y - 0.6)
        self.pins.append(("vss", outwards(ring_low[0] + 1.6, 0.05, 1)[0], ring_low[1] - half - PLATE_DROP + 0.3, "met3"))

        # halves: met4 sheet on the tops, met2 lines under each row, met1 trunks at the outer edge
        for half_index, (input_net, columns_of_half) in enumerate(
                ((inputs[0], range(1, columns + 1)), (inputs[1], range(columns + 1, 2 * columns + 1)))):
            first, last = centre(min(columns_of_half), 1), centre(max(columns_of_half), rows)
            pen.box("met4", first[0] - 0.8, first[1] - 0.8, last[0] + 0.8, last[1] + 0.8)
            tab_x = -reach if half_index == 0 else reach
            if not first[0] - 0.5 <= tab_x <= last[0] + 0.5 or \
                    any(abs(tab_x - centre(c, 0)[0]) < 1.4 for c in range(total_columns)):
                sys.exit(f"the {input_net} tab at {reach:.3f} um from the centre meets a unit's plate")
            pad_y = 1.2
            pen.box("met4", tab_x - 0.3, pad_y - 0.3, tab_x + 0.3, first[1])
            pen.box("via3", tab_x - 0.1, pad_y - 0.1, tab_x + 0.1, pad_y + 0.1)
            pen.box("met3", tab_x - 0.3, pad_y - 0.45, tab_x + 0.3, pad_y + 0.45)
            self.pins.append((input_net, tab_x, pad_y - 0.25, "met3"))

            nets = order if half_index == 0 else [partner[n] for n in order]
            step = -PIN_PITCH if half_index == 0 else PIN_PITCH
            trunk_x = dict(zip(nets, outwards(snap(math.copysign(edge, step) + step), step, len(nets))))
            trunks += trunk_x.values()
            for row in range(1, rows + 1):
                # lines only for the nets of this row, all below the capm so their vias clear it
                row_y = centre(0, row)[1] - side / 2 - 0.14 - PLATE_DROP + 0.185
                present = [net for net in nets if any(
                    assignment[((c - 1) if half_index == 0 else (2 * columns - c), row - 1)] ==
                    (net if half_index == 0 else next(m for m in order if partner[m] == net))
                    for c in columns_of_half)]
                if len(present) > 4:
                    sys.exit(f"row {row} of the trim array needs {len(present)} lines, room for 4")
                for k, net in enumerate(present):
                    y = row_y + k * LINE_PITCH
                    units = [centre(c, row)[0] for c in columns_of_half
                             if assignment[((c - 1) if half_index == 0 else (2 * columns - c), row - 1)] ==
                             (net if half_index == 0 else next(m for m in order if partner[m] == net))]
                    ends = units + [trunk_x[net]]
                    pen.box("met2", min(ends) - 0.19, y - 0.14, max(ends) + 0.19, y + 0.14)
                    for x in units:
                        pen.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                    pen.box("via", trunk_x[net] - 0.075, y - 0.075, trunk_x[net] + 0.075, y + 0.075)
            for k, net in enumerate(nets):
                x = trunk_x[net]
                pen.box("met1", x - 0.13, 0.3, x + 0.13, centre(0, rows)[1] + 1.2)
                pen.box("via", x - 0.075, 0.4, x + 0.075, 0.55)
                pen.box("met2", x - STUB / 2, 0.29, x + STUB / 2, 0.66)
                self.pins.append((net, x, 0.475, "met1"))

        # delay capacitor beside the array
        x = max(trunks) + PIN_PITCH + 1.0
        for cap in others:
            w, l = snap(cap["w"]), snap(cap["l"])
            while not (free(x + w / 2 + 0.14) and free(x + 0.34)):
                x = snap(x + 0.05)
            cx, cy = x + w / 2 + 0.14, 3.0 + l / 2 + 0.14
            pen.box("met3", cx - w / 2 - 0.14, cy - l / 2 - 0.74, cx + w / 2 + 0.14, cy + l / 2 + 0.14)
            pen.box("capm", cx - w / 2, cy - l / 2, cx + w / 2, cy + l / 2)
            pen.box("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
            pen.box("met4", cx - 0.5, 0.9, cx + 0.5, cy + 0.5)
            pen.box("via3", cx - 0.1, 1.1, cx + 0.1, 1.3)
            pen.box("met3", cx - 0.3, 0.6, cx + 0.3, 1.5)
            self.pins.append((cap["top"], cx, 0.8, "met3"))
            self.pins.append((cap["bottom"], cx - w / 2 + 0.2, cy - l / 2 - 0.44, "met3"))
            x = cx + w / 2 + 1.5
        self.left, self.right = min(trunks) - 0.13, x
        for net, px, py, layer in self.pins:
            if layer == "met3":
                pen.box("via2", px - 0.1, py - 0.1, px + 0.1, py + 0.1)
                pen.box("met2", px - STUB / 2, py - 0.185, px + STUB / 2, py + 0.185)
        self.height = y0 + total_rows * UNIT_PITCH_Y


# the core

SLICE_TILES = 40


def chunks(tiles, together=()):
    """Tiles in netlist order, a slice's worth at a time, so that no slice needs many tracks.

    A cut that would part the tiles gated by `together` moves back to before the first of them.
    """
    count = math.ceil(len(tiles) / SLICE_TILES)
    size = math.ceil(len(tiles) / count)
    kept = [i for i, tile in enumerate(tiles) if set(tile.gates) & set(together)]
    cuts = []
    for cut in range(size, len(tiles), size):
        if kept and kept[0] < cut <= kept[-1]:
            cut = kept[0]
        cuts.append(cut)
    for start, end in zip([0] + cuts, cuts + [len(tiles)]):
        yield tiles[start:end]


def comparator_tiles(devices, inputs, uses, matched):
    """Tiles of the comparator in netlist order; its input pair and latch pairs are drawn matched.

    The drain nets of each matched pair are added to `matched`.
    """
    tiles, taken, single = [], set(), []
    for device in devices:
        if device["name"] in taken:
            continue
        partner = next((o for o in devices if o["name"] not in taken and o is not device
                        and (o["kind"], o["w"], o["l"], o["s"]) == (device["kind"], device["w"], device["l"], device["s"])
                        and o["g"] == mirror(device["g"]) and o["d"] == mirror(device["d"])
                        and o["d"] != device["d"]), None)
        if partner and (device["g"] in inputs or device["d"].split("/")[-1].startswith("lat")):
            tiles += chained_tiles(single, uses)
            single = []
            if device["g"] in inputs:
                pair = pair_tile(device, partner, "common_centroid", FINGER_MAX["pair_input"])
                pair = Tile(pair.kind, pair.regions, pair.gates, pair.w, pair.l, pair.name, balanced=True)
                tiles += [dummy_tile(device["kind"], pair.w, pair.l), pair,
                          dummy_tile(device["kind"], pair.w, pair.l, flip=True)]
            else:
                tiles.append(pair_tile(device, partner, "interdigitated", FINGER_MAX["pair_latch"]))
            taken.update((device["name"], partner["name"]))
            if (device["d"], partner["d"]) not in matched:
                matched.append((device["d"], partner["d"]))
        else:
            single.append(device)
    return tiles + chained_tiles(single, uses)


def terminal_uses(devices, extra=()):
    uses = {}
    for device in devices:
        for net in ((device["top"], device["bottom"]) if device["kind"] == "cap" else (device["d"], device["g"], device["s"])):
            uses[net] = uses.get(net, 0) + 1
    for net in extra:
        uses[net] = uses.get(net, 0) + 1
    return uses


def main():
    output = ROOT / "build/layout/sar_core.gds"
    subcircuits = read_subcircuits(ROOT / "blocks/sar_core.spice")
    core_ports = subcircuits["sar_core"]["ports"]
    devices, units = flatten(subcircuits, "sar_core", {p: p for p in core_ports}, "", [], [])
    instances = [line for line in subcircuits["sar_core"]["lines"] if line[0].lower().startswith("x")]
    comparator_name = next(line[0] for line in instances if line[-1] == "comparator")
    generator_name = next(line[0] for line in instances if line[-1] == "clock_generator")
    comparator_ports = subcircuits["comparator"]["ports"]
    comparator_nets = dict(zip(comparator_ports, next(line for line in instances if line[-1] == "comparator")[1:-1]))
    inputs = (comparator_nets["inp"], comparator_nets["inn"])
    outputs = (comparator_nets["outp"], comparator_nets["outn"])

    mos = [d for d in devices if d["kind"] != "cap"]
    caps = [d for d in devices if d["kind"] == "cap"]
    comparator = [d for d in mos if d["name"].startswith(comparator_name + "/")]

    # clock generator: the devices before, between and after its runs of delay units
    groups, current, unit_runs = [], [], []
    unit_at = {}
    for unit in units:
        unit_at.setdefault(unit["after"], []).append(unit)
    for index in range(len(devices) + 1):
        if index in unit_at:
            groups.append(current)
            unit_runs.append(unit_at[index])
            current = []
        if index < len(devices) and devices[index]["name"].startswith(generator_name + "/") \
                and devices[index]["kind"] != "cap":
            current.append(devices[index])
    groups.append(current)

    unit_devices, _ = flatten(subcircuits, "delay_unit", {p: p for p in subcircuits["delay_unit"]["ports"]}, "", [], [])
    unit_ports = [p for p in subcircuits["delay_unit"]["ports"] if p not in ("vdd", "vss", "in", "out")]

    # slices in order along the row; a run of delay units chains on the edge track
    uses = terminal_uses(devices, list(core_ports) + [n for u in units for n in u["ports"].values()])
    unit_uses = terminal_uses(unit_devices, subcircuits["delay_unit"]["ports"])
    # the comparator's trim logic in slices, then from its clock inverter on one slice, so
    # that the preamplifier and latch nodes stay short
    clock = comparator_nets["clk"]
    matched = []
    tiles = comparator_tiles(comparator, inputs, uses, matched)
    split = next(i for i, tile in enumerate(tiles) if clock in tile.gates)
    plan = [{"name": f"comparator_{k}", "tiles": chunk} for k, chunk in enumerate(chunks(tiles[:split]))]
    plan.append({"name": "comparator_core", "tiles": tiles[split:]})
    for number, group in enumerate(groups):
        entering = unit_runs[number - 1][-1]["ports"]["out"] if number > 0 else None
        pieces = list(chunks(chained_tiles(group, uses, first=entering), together=outputs))
        for k, chunk in enumerate(pieces):
            entry = {"name": f"clock_generator_{number}_{k}", "tiles": chunk}
            if k == 0 and number > 0:
                entry["left"] = unit_runs[number - 1][-1]["ports"]["out"]
            if k == len(pieces) - 1 and number < len(unit_runs):
                entry["right"] = unit_runs[number][0]["ports"]["in"]
            plan.append(entry)
        if number < len(unit_runs):
            run = unit_runs[number]
            for first, second in zip(run, run[1:]):
                if first["ports"]["out"] != second["ports"]["in"]:
                    sys.exit(f"{first['name']} does not drive {second['name']}, so they cannot abut")
            plan += [{"name": "delay_unit", "unit": unit, "left": unit["ports"]["in"], "right": unit["ports"]["out"]}
                     for unit in run]

    users = {}
    for index, entry in enumerate(plan):
        nets = set(entry["unit"]["ports"].values()) if "unit" in entry else \
            {net for tile in entry["tiles"] for net, _, _ in tile.pins} | \
            {net for tile in entry["tiles"] for net in tile.regions}
        for net in nets:
            users.setdefault(net, set()).add(index)
    for cap in caps:
        for net in (cap["top"], cap["bottom"]):
            users.setdefault(net, set()).add("caps")

    library = gdstk.Library("sar_core", unit=1e-6, precision=1e-9)
    unit_slice = Slice("delay_unit", chained_tiles(unit_devices, unit_uses, first="in"), ["vdd"] + unit_ports,
                       left="in", right="out")
    slices = []
    for index, entry in enumerate(plan):
        if "unit" in entry:
            slices.append((unit_slice, entry["unit"]["ports"]))
            continue
        shared = []
        for net in dict.fromkeys(n for tile in entry["tiles"] for n, _, _ in tile.pins):
            if net in ("vdd", "vss"):
                continue
            others = users[net] - {index}
            if net == entry.get("left"):
                others.discard(index - 1)
            if net == entry.get("right"):
                others.discard(index + 1)
            if others or net in core_ports:
                shared.append(net)
        for tile in entry["tiles"]:
            for net in tile.regions:
                if net not in shared and net not in ("vdd", "vss") and (users[net] - {index} or net in core_ports):
                    shared.append(net)
        shared.insert(0, "vdd")
        if entry["name"] == "clock_generator_0_0":
            shared.append("vss")
        slices.append((Slice(f"sar_core_{entry['name']}", entry["tiles"], shared, left=entry.get("left"),
                             right=entry.get("right"), straight=inputs, pairs=[outputs] + matched,
                             shielded=[outputs]), None))

    # slices that meet on the edge track share the height of their NMOS tier
    distinct = list(dict.fromkeys(s for s, _ in slices))
    group_of, group = {}, 0
    for index, (piece, _) in enumerate(slices):
        if not (piece.left and index > 0 and slices[index - 1][0].right):
            group += 1
        group_of.setdefault(id(piece), group)
        group_of[id(piece)] = min(group_of[id(piece)], group)
    heights = {}
    for piece in distinct:
        heights[group_of[id(piece)]] = max(heights.get(group_of[id(piece)], 0), piece.n_height)
    cells = {id(s): s.draw(library, heights[group_of[id(s)]]) for s in distinct}
    height = max(s.top for s in distinct)
    tracks = max(s.tracks for s in distinct)

    top = library.new_cell("sar_core")
    pins, pair, x = [], {}, 0.0
    for piece, mapping in slices:
        top.add(gdstk.Reference(cells[id(piece)], (snap(x), 0)))
        for net, px in piece.port_x.items():
            if net in piece.straight:
                pair[net] = (x + px, piece.top)
            else:
                pins.append(((mapping or {}).get(net, net), x + px, piece.top))
        x += piece.width
    row_width = x

    # The capacitor block stands centred over the input pair, its input tabs right above the
    # gate pins, so inp and inn climb on mirrored stubs. The plate trunks and then the delay
    # capacitor move out until their stubs clear the slices' ones.
    axis = (pair[inputs[0]][0] + pair[inputs[1]][0]) / 2
    reach = (pair[inputs[1]][0] - pair[inputs[0]][0]) / 2
    zone = (axis - reach - ZONE, axis + reach + ZONE)

    offset = snap(axis)
    block = CapBlock(library, caps, inputs, reach,
                     lambda bx: all(abs(offset + bx - px) >= PIN_PITCH - 1e-6 for _, px, _ in pins))
    spans = {}
    for net, px, _ in pins:
        spans.setdefault(net, []).append(px)
    for net, bx, _, _ in block.pins:
        if net in inputs:
            if abs(offset + bx - pair[net][0]) > 1e-6:
                sys.exit(f"the {net} tab misses its gate pin")
        else:
            spans.setdefault(net, []).append(offset + bx)
    if any(zone[0] < px < zone[1] for xs in spans.values() for px in xs):
        sys.exit("a stub climbs between the input pair's ones")
    # a track that reaches the pair's stubs crosses both of them
    for net, xs in spans.items():
        if min(xs) - 0.185 < zone[1] and max(xs) + 0.185 > zone[0]:
            xs += [min(min(xs), zone[0] + 0.185), max(max(xs), zone[1] - 0.185)]
    # The comparator's outputs take the lowest tracks on equal spans, each between two rails:
    # vdd, outp, vss, outn and a vdd shield, which met2 ties down to the vdd track at both ends.
    pair_up(spans, [outputs])
    for rail in ("vdd", "vss"):
        spans[rail] += [min(spans[outputs[0]]), max(spans[outputs[0]])]
    lowest = ["vdd", outputs[0], "vss", outputs[1]]
    track_of = assign_tracks([(n, min(xs) - 0.4, max(xs) + 0.4) for n, xs in spans.items() if n not in lowest])
    track_of = {n: k + len(lowest) + 1 for n, k in track_of.items()} | {n: k for k, n in enumerate(lowest)}
    ties, taken = [], [px for _, px, _ in pins] + [offset + bx for _, bx, _, _ in block.pins]
    for x, step in ((min(spans[outputs[0]]) - 0.6, -0.05), (max(spans[outputs[0]]) + 0.6, 0.05)):
        while any(abs(x - px) < PIN_PITCH - 1e-6 for px in taken) or zone[0] < x < zone[1]:
            x = snap(x + step)
        ties.append(x)
    channel = height + 0.6
    block_y = channel + (max(track_of.values()) + 1) * CHANNEL_PITCH + 0.6
    top.add(gdstk.Reference(block.cell, (offset, snap(block_y))))

    def track_y(net):
        return channel + 0.3 + track_of[net] * CHANNEL_PITCH

    for net, px, slice_top in pins:
        via(top, "via2", px, track_y(net))
        stub(top, px, slice_top, track_y(net))
    shield_y = channel + 0.3 + len(lowest) * CHANNEL_PITCH
    Pen(top).box("met3", ties[0] - 0.185, shield_y - TRACK / 2, ties[1] + 0.185, shield_y + TRACK / 2)
    for x in ties:
        via(top, "via2", x, shield_y)
        via(top, "via2", x, track_y("vdd"))
        stub(top, x, track_y("vdd"), shield_y)
    for net, bx, by, layer in block.pins:
        px, py = offset + bx, block_y + by
        if net in inputs:
            stub(top, px, pair[net][1], py)
            label(top, "met2", net, px, (pair[net][1] + py) / 2)
            continue
        via(top, "via2", px, track_y(net))
        stub(top, px, track_y(net), py)
    for net, xs in spans.items():
        y = track_y(net)
        left, right = min(xs) - 0.185, max(xs) + 0.185
        if right - left < 0.8:
            left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
        Pen(top).box("met3", left, y - TRACK / 2, right, y + TRACK / 2)
        if net in core_ports:
            label(top, "met3", net, (left + right) / 2, y)
    label(top, "met1", "vss", 0.3, RAIL / 2)
    label(top, "met1", "vdd", TOP_INSET + 0.2, slices[0][0].top - RAIL / 2)

    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    width = max(row_width, offset + block.right) - min(0.0, offset + block.left)
    for piece in distinct:
        print(f"  {piece.name}: {piece.width:.2f} um wide, {piece.tracks} tracks, {len(piece.tiles)} tiles")
    print(f"sar_core: {width:.2f} um by {block_y + block.height:.2f} um, "
          f"{len(mos)} transistors, {len(caps)} capacitors, {tracks} slice tracks, {len(set(track_of.values()))} top tracks")


if __name__ == "__main__":
    main()
