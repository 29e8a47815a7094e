#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core.py    layout of the regulator core cells and rectifier
# ----------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oletagsupply import divider  # noqa: E402
from oletagsupply.divider import node  # noqa: E402

BUILD = ROOT / "build" / "layout"
MAGICRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------

BOUNDARY = (235, 4)
NWELL    = (64, 20)
HVI      = (75, 20)
DIFF     = (65, 20)
MCON     = (67, 44)
MET1     = (68, 20)
VIA1     = (68, 44)
MET2     = (69, 20)
MET2_PIN = (69, 16)
VIA2     = (69, 44)
MET3     = (70, 20)
VIA3     = (70, 44)
MET4     = (71, 20)
MET4_PIN = (71, 16)
VIA4     = (71, 44)
MET5     = (72, 20)
MET5_PIN = (72, 16)
CAPM     = (89, 44)
CAPM2    = (97, 44)
DNWELL   = (64, 18)
TAP      = (65, 44)
NSDM     = (93, 44)
PSDM     = (94, 20)
LICON    = (66, 44)
LI       = (67, 20)
MET2_TEXT = (69, 5)
MET3_PIN = (70, 16)

STRAP    = 0.26     # met1 column, encloses via1 by 0.055
TRACK    = 0.30     # met2 track
PITCH    = 0.80     # track pitch
GAP      = 1.20     # between devices of one kind
MOS_GAP  = 1.50     # between an nfet and a pfet
KIND_GAP = 3.50     # between a resistor and a transistor
COLUMN   = 0.45     # gate or lower head column, right of the boundary

# ----------------------------------------------------------------------------
# Devices from the kit's Magic generators
# ----------------------------------------------------------------------------

MOS_OPTIONS = "topc 0 botc 1 full_metal 0"


def mos(model, w, l, nf=1):
    return ("mos", f"sky130_fd_pr__{model}", f"w {w} l {l} nf {nf} {MOS_OPTIONS}")


def res(width, l):
    return ("res", f"sky130_fd_pr__res_xhigh_po_{width}", f"l {l} full_metal 0")


def mim(side, model="cap_mim_m3_1", kind="cap"):
    return (kind, f"sky130_fd_pr__{model}", f"w {side} l {side}")


def generate(devices):
    """Runs each generator in its own Magic and returns the devices.

    One Magic for each device, because a Magic session can give a second
    device of other sizes the generated cell name of the first and paint
    both into it.
    """
    BUILD.mkdir(parents=True, exist_ok=True)
    for name, (_, generator, options) in devices.items():
        # own prefix, because the kit's search path already holds cells such as pinv
        script = [f"load core_{name}", "box 0um 0um 0um 0um",
                  f"magic::gencell sky130::{generator} core_{name}_0 {options}",
                  f"gds write core_{name}.gds", "quit -noprompt"]
        (BUILD / f"core_{name}.tcl").write_text("\n".join(script) + "\n")
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), f"core_{name}.tcl"],
                       cwd=BUILD, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                       stdin=subprocess.DEVNULL)
    return devices


def boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    found = []
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        found.append(shapes.shape().bbox().transformed(shapes.trans()).to_dtype(layout.dbu))
        shapes.next()
    return found


def terminals(layout, cell, kind):
    """Metal of each terminal, in the device cell's own um."""
    if kind == "stack":
        return {}
    if kind == "cap":
        # top plate, then the strip that the generator ties to the bottom plate
        plate, strip = sorted(boxes(layout, cell, MET4), key=lambda box: box.left)
        return {"top": [plate], "bottom": [strip]}
    metal = boxes(layout, cell, MET1)
    if kind == "res":
        lower, upper = sorted(metal, key=lambda box: box.bottom)
        return {"bottom": [lower], "top": [upper]}
    channel = boxes(layout, cell, DIFF)[0]
    gates = [box for box in metal if box.top < channel.bottom]
    strips = sorted((box for box in metal if box.top >= channel.bottom), key=lambda box: box.left)
    return {"g": gates, "s": strips[0::2], "d": strips[1::2]}


# ----------------------------------------------------------------------------
# Row with one channel above
# ----------------------------------------------------------------------------

class Row:
    """Devices in one row, every terminal taken up to a met2 track of its net."""

    def __init__(self, name, devices, below=()):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.devices = {}
        for device, (kind, _, _) in devices.items():
            # Magic can give two generated cells of different sizes one name,
            # so each is renamed after its device before the files are merged.
            path = str(BUILD / f"core_{device}.gds")
            source = db.Layout()
            source.read(path)
            for cell in source.each_cell():
                if cell.name != f"core_{device}":
                    cell.name = f"core_{device}_body"
            source.write(path)
            self.layout.read(path)
            cell = self.layout.cell(f"core_{device}")
            self.devices[device] = (kind, cell, boxes(self.layout, cell, BOUNDARY)[0],
                                    terminals(self.layout, cell, kind))
        self.x = 0.0
        self.groups = []        # [kind, box]
        self.straps = []        # (net, x, bottom)
        self.sinks = []         # (net, x, top), straps down to the lower field
        self.below = set(below)
        self.metal = []         # (layer, box)

    def draw(self, layer, left, bottom, right, top):
        self.metal.append((layer, db.DBox(left, bottom, right, top)))

    def place(self, device, nets):
        kind, cell, boundary, pins = self.devices[device]
        group = device[0]
        if self.groups:
            previous = self.groups[-1][0]
            mos = previous in "np" and group in "np"
            # capacitors keep the kind gap, for the MIM spacing to a neighbour's via3
            self.x += GAP if previous == group != "c" else MOS_GAP if mos else KIND_GAP
        # tops in line, so that straps to the channel stay short
        dx, dy = self.x - boundary.left, -boundary.top
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
        if self.groups and self.groups[-1][0] == group:
            self.groups[-1][1] += instance.dbbox()
        else:
            self.groups.append([group, instance.dbbox()])
        right = self.x + boundary.width()
        column = right + COLUMN

        if kind == "cap":
            for pin, net in nets.items():
                box = pins[pin][0].moved(dx, dy)
                self.stack(net, box.center().x, box, boundary.top + dy)
            self.x = right
            return

        for pin, net in nets.items():
            if pin == "b":
                self.ring(net, self.x, dy + boundary.center().y)
                continue
            if pin in ("s", "d", "top"):
                for box in pins[pin]:
                    box = box.moved(dx, dy)
                    self.straps.append((net, box.center().x, box.bottom))
                continue

            # gates and lower heads leave sideways into the gap
            left = min(box.left for box in pins[pin]) + dx
            bottom = min(box.bottom for box in pins[pin]) + dy
            top = bottom + 0.23 if pin == "g" else bottom + 0.30
            self.draw(MET1, left, bottom, column + STRAP / 2, top)
            if pin == "g" and net in self.below:
                self.sinks.append((net, column, top))
            else:
                self.straps.append((net, column, bottom))
        self.x = right

    def stack(self, net, x, plate, edge):
        """Via stack from met4 down to a met1 strap, above the capacitor.

        The met3 landing must clear the bottom plate by 1.2 um and the MIM
        layer by 1.34 um, so the met4 plate is carried up past the edge first.
        """
        y = edge + 1.6
        self.draw(MET4, x - 0.25, plate.top - 0.5, x + 0.25, y + 0.25)
        for layer in (MET3, MET2, MET1):
            self.draw(layer, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.draw(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.draw(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.draw(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.straps.append((net, x, y - 0.25))

    def place_stacked(self, lower, upper, count, top, bottom):
        """Square array of stacked MIM pairs, count units a side.

        The lower cap_mim_m3_1 has its top plate on met4 (top net) and its
        bottom plate on met3 (bottom net). The upper cap_mim_m3_2 is mirrored
        so that its met4 bottom plate, on the top net, clears the lower
        capacitor's met4 contact strip, and its met5 top plate is the bottom
        net. Each column is taken up by one strap of either net.
        """
        low, high = self.devices[lower][1], self.devices[upper][1]
        capm = boxes(self.layout, low, CAPM)[0]
        plate3 = boxes(self.layout, low, MET3)[0]
        strip4 = max(boxes(self.layout, low, MET4), key=lambda box: box.left)
        # capm2 sits 0.3 um left of capm, to keep 1.34 um from the met4 strip
        mirror = capm.left + boxes(self.layout, high, CAPM2)[0].right - 0.3
        flip = lambda box: db.DBox(mirror - box.right, box.bottom, mirror - box.left, box.top)
        plate4 = flip(boxes(self.layout, high, MET4)[0])
        plate5, strip5 = sorted(map(flip, boxes(self.layout, high, MET5)), key=lambda box: -box.left)

        left = min(plate4.left, strip5.left)
        pitch_x = max(plate3.right, strip4.right) - left + 1.6
        pitch_y = max(plate4.top, plate3.top) + 3.2
        self.x += KIND_GAP
        x0, y0 = self.x - left, -4.5 - (count - 1) * pitch_y - plate4.top
        for column in range(count):
            for row in range(count):
                x, y = x0 + column * pitch_x, y0 + row * pitch_y
                self.top.insert(db.DCellInstArray(low.cell_index(), db.DTrans(x, y)))
                self.top.insert(db.DCellInstArray(high.cell_index(), db.DTrans(db.DTrans.M90, x + mirror, y)))
                # met3 plates across and up, met4 and met5 plates up
                if column + 1 < count:
                    self.draw(MET3, x + plate3.right, y + 10, x + pitch_x, y + 14)
                if row + 1 < count:
                    self.draw(MET3, x + 10, y + plate3.top, x + 14, y + pitch_y)
                    self.draw(MET4, x + 4, y + plate4.top - 1, x + 6, y + pitch_y + 1)
                    self.draw(MET5, x + 20, y + plate5.top - 1, x + 24, y + pitch_y + 1)

            # column straps above the top row
            y = y0 + (count - 1) * pitch_y
            edge = y + max(plate4.top, plate3.top)
            level = edge + 2.5
            self.draw(MET4, x + 4, y + plate4.top - 1, x + 6, level + 0.3)
            self.draw(MET5, x + 20, y + plate5.top - 1, x + 24, level + 0.8)
            self.draw(MET4, x + 21.3, level - 0.7, x + 22.7, level + 0.7)
            self.draw(VIA4, x + 21.6, level - 0.4, x + 22.4, level + 0.4)
            self.draw(MET3, x + 21.5, y + plate3.top - 1, x + 22.5, level + 0.4)
            for net, centre in ((top, x + 5), (bottom, x + 22)):
                if net == top:
                    self.draw(MET3, centre - 0.3, level - 0.3, centre + 0.3, level + 0.3)
                self.draw(VIA3, centre - 0.1, level - 0.1, centre + 0.1, level + 0.1)
                self.draw(VIA2, centre - 0.1, level - 0.1, centre + 0.1, level + 0.1)
                self.draw(MET2, centre - 0.3, level - 0.3, centre + 0.3, level + 0.3)
                self.draw(VIA1, centre - 0.075, level - 0.075, centre + 0.075, level + 0.075)
                self.draw(MET1, centre - 0.3, level - 0.3, centre + 0.3, level + 0.3)
                self.straps.append((net, centre, level - 0.3))

        box = db.DBox(self.x, y0, x0 + (count - 1) * pitch_x + pitch_x - 1.6 + left, 0)
        self.groups.append(["c", box])
        self.x = box.right

    def ring(self, net, x, y):
        """Contact on the left side of the device's guard ring."""
        self.draw(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.draw(MET1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)
        if net in self.below:
            self.sinks.append((net, x, y + 0.145))
        else:
            self.straps.append((net, x, y - 0.145))

    def finish(self, ports, quiet=()):
        """Tracks, straps, vias and port pins.

        Tracks of moving nets lie nearest the devices and quiet nets above
        them, so that the straps of taps and feedback nodes stay short. Gates
        and wells of the nets in below take tracks under the row instead, so
        that their straps cross no track above. A net with tracks in both
        fields is joined by a met3 riser right of the row.
        """
        # one thick-oxide area over each run of transistors and one well over
        # each run of pfets, to avoid the spacing rules between the devices' own
        runs = []
        for group, box in self.groups:
            if group == "p":
                self.draw(NWELL, box.left, box.bottom, box.right, box.top)
            if group in "np" and runs and runs[-1][0]:
                runs[-1][1] += box
            else:
                runs.append([group in "np", db.DBox(box)])
        for mos, box in runs:
            if mos:
                self.draw(HVI, box.left, box.bottom, box.right, box.top)
        instances = [inst.dbbox() for inst in self.top.each_inst()]
        floor = max(box.top for box in instances) + 2.5
        nets = list(dict.fromkeys(net for net, _, _ in self.straps))
        nets.sort(key=lambda net: net in quiet)
        level = {net: floor + index * PITCH for index, net in enumerate(nets)}

        # lower field under every device but the long resistor pieces
        sunk = list(dict.fromkeys(net for net, _, _ in self.sinks))
        low = {}
        if sunk:
            ground = min(box.bottom for box in instances if box.height() < 30) - 2.5
            low = {net: ground - index * PITCH for index, net in enumerate(sunk)}
        right = max(box.right for box in instances)
        risers = {net: right + 2.0 + index * 1.2 for index, net in enumerate(net for net in sunk if net in level)}

        pins = set()
        for field, straps in ((level, self.straps), (low, self.sinks)):
            for net, y in field.items():
                xs = [x for name, x, _ in straps if name == net] + ([risers[net]] if net in risers else [])
                self.draw(MET2, min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
                if net in ports and net not in pins:
                    pins.add(net)
                    self.draw(MET2_PIN, min(xs) - 0.3, y - TRACK / 2, min(xs) + 0.3, y + TRACK / 2)
                    pin = self.layout.layer(*MET2_PIN)
                    self.top.shapes(pin).insert(db.DText(net, db.DTrans(min(xs), y)))
        for net, x, bottom in self.straps:
            y = level[net]
            self.draw(MET1, x - STRAP / 2, bottom, x + STRAP / 2, y + 0.16)
            self.draw(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        for net, x, top in self.sinks:
            y = low[net]
            self.draw(MET1, x - STRAP / 2, y - 0.16, x + STRAP / 2, top)
            self.draw(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        for net, x in risers.items():
            self.draw(MET3, x - 0.2, low[net] - 0.2, x + 0.2, level[net] + 0.2)
            for y in (low[net], level[net]):
                self.draw(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        for layer, box in self.metal:
            self.top.shapes(self.layout.layer(*layer)).insert(box)
        for layer in (MET1, MET2):
            index = self.layout.layer(*layer)
            merged = db.Region(self.top.shapes(index)).merged()
            self.top.shapes(index).clear()
            self.top.shapes(index).insert(merged)
        self.layout.write(str(BUILD / f"{self.top.name}.gds"))


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

def draw_divider():
    left, units, right = divider.placement()
    pieces = left + units + right
    devices = {f"rd{top - bottom}": res("1p41", divider.drawn_length_um(top - bottom))
               for bottom, top in pieces}
    devices.update(ntg=mos("nfet_g5v0d10v5", 0.84, 0.5), ptg=mos("pfet_g5v0d10v5", 0.84, 0.5),
                   ninv=mos("nfet_g5v0d10v5", 0.42, 0.5), pinv=mos("pfet_g5v0d10v5", 1.0, 0.5),
                   cff=mim(divider.FEEDFORWARD_SIDE_UM), cffpg=mim(divider.FEEDFORWARD_PG_SIDE_UM))
    trims = [f"TRIM{bit}" for bit in range(4)] + [f"TRIM{bit}_N" for bit in range(4)]
    row = Row("divider", generate(devices), below=trims + ["VRECT"])

    def piece(bottom, top):
        row.place(f"rd{top - bottom}", {"top": node(top), "bottom": node(bottom), "b": "VSS"})

    # selector tree, TRIM0 at the leaves, as muxes[level][index]
    muxes = []
    inputs = [node(divider.tap(code)) for code in divider.CODES]
    for bit in range(4):
        outputs = ["FB"] if bit == 3 else [f"s{bit}_{index}" for index in range(len(inputs) // 2)]
        muxes.append([(inputs[2 * index], inputs[2 * index + 1], out, bit)
                      for index, out in enumerate(outputs)])
        inputs = outputs

    def mux(level, index):
        zero, one, out, bit = muxes[level][index]
        for source, gate, complement in ((zero, f"TRIM{bit}_N", f"TRIM{bit}"),
                                         (one, f"TRIM{bit}", f"TRIM{bit}_N")):
            row.place("ntg", {"s": source, "g": gate, "d": out, "b": "VSS"})
            row.place("ptg", {"s": source, "g": complement, "d": out, "b": "VRECT"})

    # The lower levels flank the tap units, mirrored, so that taps and first
    # selector nodes stay short. The lowest code's leaf sits next to FB_PG.
    piece(*left[0])
    piece(*left[1])
    for level, index in ((2, 0), (1, 1), (1, 0), (0, 3), (0, 2), (0, 1), (0, 0)):
        mux(level, index)
    for bottom, top in units:
        piece(bottom, top)
    for level, index in ((0, 7), (0, 6), (0, 5), (0, 4), (1, 3), (1, 2), (2, 1)):
        mux(level, index)
    piece(*right[0])
    piece(*right[1])

    # last level, feed-forward and trim inverters
    mux(3, 0)
    row.place("cff", {"top": "FB", "bottom": "VOUT"})
    row.place("cffpg", {"top": "FB_PG", "bottom": "VOUT"})
    for bit in range(4):
        row.place("ninv", {"s": "VSS", "g": f"TRIM{bit}", "d": f"TRIM{bit}_N", "b": "VSS"})
    for bit in range(4):
        row.place("pinv", {"s": "VRECT", "g": f"TRIM{bit}", "d": f"TRIM{bit}_N", "b": "VRECT"})

    row.finish(["VOUT", "FB", "FB_PG", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "VRECT", "VSS"],
               quiet=trims + ["VRECT", "VSS"])


# ----------------------------------------------------------------------------
# Error amplifier
# ----------------------------------------------------------------------------

CORE = {f"XM{side}{unit}" for side in "1234" for unit in "AB"} | {"XRF"} | {f"XM5{finger}" for finger in "ABCDEFGHJKLM"}


def draw_error_amp():
    devices = dict(npair=mos("nfet_05v0_nvt", 3, 2), pmirror=mos("pfet_g5v0d10v5", 3, 4),
                   ntail=mos("nfet_g5v0d10v5", 5, 2, nf=12), rfilter=res("0p69", 115))
    comparators, placed, capacitors = schematic_devices("error_amp", skip=CORE)
    devices.update(comparators)
    for model, _, width in capacitors:
        devices[f"c{width:g}".replace(".", "p")] = mim(width, model)
    row = Row("error_amp", generate(devices))

    # input pair A B B A between dummies
    dummy = {"s": "VSS", "g": "VSS", "d": "VSS", "b": "VSS"}
    fb = {"s": "TAIL", "g": "FB", "d": "DIODE", "b": "VSS"}
    ref = {"s": "TAIL", "g": "VREF", "d": "PGATE", "b": "VSS"}
    for nets in (dummy, fb, ref, ref, fb, dummy):
        row.place("npair", nets)

    # tail, twelve fingers
    row.place("ntail", {"s": "VSS", "g": "NTAIL", "d": "TAIL", "b": "VSS"})

    # comparator shares beside the tail, the five DN and six UP units
    # interleaved about a common centre
    names = [name for name, _, model, _ in schematic("error_amp") if name not in CORE and not model.startswith("cap")]
    units = dict(zip(names, placed))
    down = [f"XMRD{index}" for index in range(5)]
    up = [f"XMRU{index}" for index in range(6)]
    for side in "UDUDUDUDUDU":
        row.place(*units.pop((down if side == "D" else up).pop(0)))

    # comparator copies A B B A beside the mirror
    for name in ("XMCD0", "XMCU0", "XMCU1", "XMCD1"):
        row.place(*units.pop(name))

    # mirror A B B A between dummies
    dummy = {"s": "VRECT", "g": "VRECT", "d": "VRECT", "b": "VRECT"}
    diode = {"s": "VRECT", "g": "DIODE", "d": "DIODE", "b": "VRECT"}
    out = {"s": "VRECT", "g": "DIODE", "d": "PGATE", "b": "VRECT"}
    for nets in (dummy, diode, out, out, diode, dummy):
        row.place("pmirror", nets)

    # tail filter in three straight pieces, each a behavioural body in simulation
    chain = ["NBIAS", "RF1", "RF2", "NTAIL"]
    for index in range(3):
        row.place("rfilter", {"top": chain[index], "bottom": chain[index + 1], "b": "VSS"})

    # boost share, switches, hold, the DN inverter and the switch filter
    place_sorted(row, list(units.values()))
    for _, nets, width in capacitors:
        row.place(f"c{width:g}".replace(".", "p"), dict(zip(("top", "bottom"), nets)))

    row.finish(["VRECT", "VREF", "FB", "PGATE", "NBIAS", "DN", "UP", "ASSIST", "BEN", "ACT_N", "VSS"], quiet=["VRECT", "VSS", "NBIAS"])


# ----------------------------------------------------------------------------
# Pass device, drawn from its schematic
# ----------------------------------------------------------------------------

FINGER_UM = 10      # widest finger; wider devices are split into equal fingers


def schematic(cell):
    """Instances of a cell's schematic as (name, nets, model, sizes)."""
    instances = []
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        at = words.index(model)
        sizes = dict(word.split("=") for word in words[at + 1:])
        instances.append((words[0], words[1:at], model[len("sky130_fd_pr__"):], sizes))
    return instances


def schematic_devices(cell, skip=()):
    """Generator calls and placements of a schematic's instances, capacitors apart."""
    devices, placed, capacitors = {}, [], []
    for name, nets, model, sizes in schematic(cell):
        if name in skip:
            continue
        width, length = float(sizes["w"]), float(sizes["l"])
        if model.startswith("cap_mim"):
            capacitors.append((model, nets, width))
            continue
        if model == "res_xhigh_po":
            device = f"r{width:g}_{length:g}".replace(".", "p")
            devices[device] = res(f"{width:g}".replace(".", "p").rjust(4, "0"), length)
            placed.append((device, dict(zip(("top", "bottom", "b"), nets))))
            continue
        fingers = max(1, round(width / FINGER_UM + 0.49))
        device = f"{model[0]}{model.split('_')[1]}_{width:g}_{length:g}".replace(".", "p")
        devices[device] = mos(model, round(width / fingers, 3), length, nf=fingers)
        placed.append((device, dict(zip(("d", "g", "s", "b"), nets))))
    return devices, placed, capacitors


def place_sorted(row, placed):
    """nfets, then pfets, then resistors and single capacitors"""
    order = {"n": 0, "p": 1, "r": 2, "c": 3}
    for device, nets in sorted(placed, key=lambda item: order[item[0][0]]):
        row.place(device, nets)


def draw_pass_device():
    devices, placed, capacitors = schematic_devices("pass_device")

    # Cc is the cap_mim_m3_2 and the cap_mim_m3_1 of its size, the others single
    upper = next(cap for cap in capacitors if cap[0] == "cap_mim_m3_2")
    lower = next(cap for cap in capacitors if cap[0] == "cap_mim_m3_1" and cap[2] == upper[2])
    (top, bottom), side = lower[1], lower[2]
    units = 3
    unit = round(side / units, 2)
    devices.update(cclow=mim(unit, "cap_mim_m3_1", "stack"), cchigh=mim(unit, "cap_mim_m3_2", "stack"))
    for capacitor in capacitors:
        model, nets, width = capacitor
        if capacitor is lower or capacitor is upper:
            continue
        device = f"c{width:g}".replace(".", "p")
        devices[device] = mim(width, model)
        placed.append((device, dict(zip(("top", "bottom"), nets))))
    row = Row("pass_device", generate(devices))

    # every device, then Cc
    place_sorted(row, placed)
    row.place_stacked("cclow", "cchigh", units, top, bottom)

    row.finish(["VRECT", "PGATE", "VOUT", "EN", "PG", "NBIAS", "DN", "UP", "ASSIST", "BEN", "ACT_N", "VSS"], quiet=["VRECT", "VSS", "NBIAS"])


# ----------------------------------------------------------------------------
# Limiter
# ----------------------------------------------------------------------------

SHUNT_RAIL = 4.0    # met3 rails across the shunt and met4 spines joining them
RAILS      = 8      # rails down the shunt, VRECT and VSS in turn


def pin(row, layer, net, box):
    """Port label on a wide rail or bus."""
    row.draw(layer, box.left, box.bottom, box.right, box.top)
    row.top.shapes(row.layout.layer(*layer)).insert(db.DText(net, db.DTrans(box.center().x, box.center().y)))


def snap(value):
    return round(value / 0.005) * 0.005


def grid(row, layer, box, size, pitch):
    """Cuts of one size at a pitch, centred in a box."""
    columns, rows = int((box.width() - size) / pitch) + 1, int((box.height() - size) / pitch) + 1
    x0 = snap(box.center().x - (columns - 1) * pitch / 2)
    y0 = snap(box.center().y - (rows - 1) * pitch / 2)
    for column in range(columns):
        for line in range(rows):
            x, y = x0 + column * pitch, y0 + line * pitch
            row.draw(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw_limiter():
    # Every transistor is drawn as one finger, because the extraction gives
    # each finger its own device and the 600 um shunt in 10 um fingers made
    # the field_on testbench more than three times slower.
    devices, placed = {}, []
    for _, nets, model, sizes in schematic("limiter"):
        width, length = float(sizes["w"]), float(sizes["l"])
        device = f"{model[0]}lim_{width:g}_{length:g}".replace(".", "p")
        if model == "res_xhigh_po":
            devices[device] = res(f"{width:g}".replace(".", "p").rjust(4, "0"), length)
            placed.insert(0, (device, dict(zip(("top", "bottom", "b"), nets))))
        else:
            devices[device] = mos(model, width, length)
            placed.append((device, dict(zip(("d", "g", "s", "b"), nets))))
    row = Row("limiter", generate(devices))

    # sense resistor, sense stack, copy, mirror, gate diode, then the shunt
    strips, gates = {"VRECT": [], "VSS": []}, []
    for device, nets in placed:
        shunt = nets.get("d") == "VRECT" and nets.get("g") == "GATE"
        row.place(device, {terminal: net for terminal, net in nets.items() if not (shunt and terminal == "g")})
        if nets.get("d") == nets.get("g") == "GATE":
            column = row.x + COLUMN
            diode = row.devices[device][3]["g"][0].moved(0, -row.devices[device][2].top)
        if shunt:
            _, _, boundary, pins = row.devices[device]
            dx, dy = row.x - boundary.right, -boundary.top
            gates += [box.moved(dx, dy) for box in pins["g"]]
            for terminal in ("d", "s"):
                strips[nets[terminal]] += [box.moved(dx, dy) for box in pins[terminal]]

    # The generator contacts each shunt gate at the bottom of its 150 um
    # finger. One bar joins them there and rises once, beside the gate diode,
    # into the diode's own gate strap, instead of four straps up the shunt.
    base = gates[0].bottom
    row.draw(MET1, column - STRAP / 2, base, gates[-1].right, base + 0.23)
    row.draw(MET1, column - STRAP / 2, base, column + STRAP / 2, diode.bottom + 0.23)

    # The shunt current leaves on met3 rails across the fingers, VRECT and
    # VSS in turn, joined by a met4 spine of either net at the ends, which
    # carry the port labels. No strip segment carries more than a fifth of
    # its part's current, and the 0.3 um tracks of the channel carry none.
    every = strips["VRECT"] + strips["VSS"]
    left, right = min(box.left for box in every) - 4.5, max(box.right for box in every) + 4.5
    top, bottom = every[0].top - 0.3, every[0].bottom + 0.3
    slot = (top - bottom) / RAILS
    spines = {"VRECT": db.DBox(right - SHUNT_RAIL, bottom, right, top),
              "VSS": db.DBox(left, bottom, left + SHUNT_RAIL, top)}
    for index in range(RAILS):
        net = ("VRECT", "VSS")[index % 2]
        centre = snap(top - (index + 0.5) * slot)
        rail = db.DBox(left, centre - SHUNT_RAIL / 2, right, centre + SHUNT_RAIL / 2)
        row.draw(MET3, rail.left, rail.bottom, rail.right, rail.top)
        grid(row, VIA3, rail & spines[net].enlarged(-0.1, 0), 0.2, 0.6)
        for strip in strips[net]:
            x = strip.center().x
            row.draw(MET2, x - 0.185, rail.bottom, x + 0.185, rail.top)
            grid(row, VIA1, db.DBox(x - 0.1, rail.bottom + 0.2, x + 0.1, rail.top - 0.2), 0.15, 0.6)
            grid(row, VIA2, db.DBox(x - 0.1, rail.bottom + 0.2, x + 0.1, rail.top - 0.2), 0.2, 0.6)
    for net, spine in spines.items():
        row.draw(MET4, spine.left, spine.bottom, spine.right, spine.top)
        pin(row, MET4_PIN, net, spine)

    row.finish(["VRECT", "VSS"], quiet=["VRECT", "VSS"])


# ----------------------------------------------------------------------------
# 200 pF capacitor
# ----------------------------------------------------------------------------

PLATE_BUS = 10.0    # met4 and met5 buses across the column straps


def draw_mim_200p():
    units = [(nets, float(sizes["w"])) for _, nets, model, sizes in schematic("mim_200p")
             if model == "cap_mim_m3_1"]
    (top, bottom), side = units[0]
    count = round(len(units) ** 0.5)
    devices = dict(mimlow=mim(side, "cap_mim_m3_1", "stack"), mimhigh=mim(side, "cap_mim_m3_2", "stack"))
    row = Row("mim_200p", generate(devices))
    row.place_stacked("mimlow", "mimhigh", count, top, bottom)

    # Both plates leave on wide met4 and met5 buses above the columns instead
    # of the channel. Its 0.3 um tracks would put tens of ohms in series with
    # the far columns, and its first track lies at the height of the column
    # stacks, where it shorts them.
    columns = [x for net, x, _ in row.straps if net == top]
    level = row.straps[0][2] + 0.3
    row.straps.clear()
    bus = db.DBox(min(columns) - 1, level + 1.5, max(columns) + 19, level + 1.5 + PLATE_BUS)
    for x in columns:
        row.draw(MET4, x - 1, level, x + 1, bus.bottom + 1)
        row.draw(MET5, x + 15, level, x + 19, bus.bottom + 1)
    row.draw(MET4, bus.left, bus.bottom, bus.right, bus.top)
    row.draw(MET5, bus.left, bus.bottom, bus.right, bus.top)
    pin(row, MET4_PIN, top, bus)
    pin(row, MET5_PIN, bottom, bus)

    row.finish([])


# ----------------------------------------------------------------------------
# Rectifier, mirrored about the axis between its RFP and RFN halves
# ----------------------------------------------------------------------------

WELL_MARGIN = 1.5     # guard ring to the inner edge of the n-well ring
WELL_RING   = 2.0     # n-well ring, 0.5 um of it outside the deep n-well
WELL_SPACE  = 4.7     # deep n-well to an n-well of another net (nwell.7)
PUMP_BAR    = (-3.2, -0.4)
RISER       = 3.0
CAP_GAP     = 3.5
FLOOR       = 3.0     # device tops to the lowest track


class Mirrored(Row):
    """Right half drawn in its own frame, then again mirrored as the left half.

    Devices hang below y = 0 with the tracks above them, and the RF
    capacitors lie in a row above the tracks.
    """

    def __init__(self, name, devices):
        super().__init__(name, devices)
        self.mirror = db.DTrans()
        self.risers = []        # (net, x, half width)
        self.texts = []         # (layer, net, x, y)
        self.level = {}
        self.ports = []

    def side(self, mirrored):
        self.mirror = db.DTrans(db.DTrans.M90) if mirrored else db.DTrans()

    def draw(self, layer, left, bottom, right, top):
        self.metal.append((layer, db.DBox(left, bottom, right, top).transformed(self.mirror)))

    def square(self, layer, x, y, half):
        self.draw(layer, x - half, y - half, x + half, y + half)

    def strap(self, net, x, bottom):
        point = self.mirror * db.DPoint(x, bottom)
        self.straps.append((net, point.x, point.y))

    def text(self, layer, net, x, y):
        point = self.mirror * db.DPoint(x, y)
        self.texts.append((layer, net, point.x, point.y))

    def put(self, device, x, y=0.0):
        """Instance with its left edge at x and its top at y, in this half's frame."""
        _, cell, _, pins = self.devices[device]
        extent = cell.dbbox() if self.devices[device][0] == "cap" else self.devices[device][2]
        shift = db.DTrans(x - extent.left, y - extent.top)
        self.top.insert(db.DCellInstArray(cell.cell_index(), self.mirror * shift))
        return extent.transformed(shift), {pin: [box.transformed(shift) for box in boxes]
                                           for pin, boxes in pins.items()}

    def ring(self, net, x, y):
        self.square(MCON, x, y, 0.085)
        self.draw(MET1, x - 0.115, y - 0.145, x + 0.115, y + 0.145)
        self.strap(net, x, y - 0.145)

    def transistor(self, device, nets, x, bars):
        boundary, pins = self.put(device, x)
        for pin in ("s", "d"):
            for strip in pins[pin]:
                if nets[pin] in bars:
                    self.pump(strip, bars[nets[pin]])
                else:
                    self.strap(nets[pin], strip.center().x, strip.bottom)

        # gate pads joined and taken sideways
        gates = pins["g"]
        column = boundary.right + COLUMN
        bottom = min(box.bottom for box in gates)
        self.draw(MET1, min(box.left for box in gates), bottom, column + STRAP / 2, bottom + 0.23)
        self.strap(nets["g"], column, bottom)
        self.ring(nets["b"], boundary.left, boundary.center().y)
        return boundary

    def pump(self, strip, bar):
        """Via stack from a drain strip to the met4 bar of its pump node."""
        x = strip.center().x
        self.draw(MET1, x - STRAP / 2, -2.3, x + STRAP / 2, -0.7)
        self.draw(MET2, x - 0.15, -2.3, x + 0.15, -0.7)
        self.draw(MET3, x - 0.2, -2.3, x + 0.2, -0.7)
        for y in (-2.0, -1.5, -1.0):
            self.square(VIA1, x, y, 0.075)
        for y in (-1.9, -1.1):
            self.square(VIA2, x, y, 0.1)
            self.square(VIA3, x, y, 0.1)
        bar.append(x)

    def capacitor(self, device, nets, x):
        """C_aux in the device row, each plate taken up by a via stack."""
        extent, pins = self.put(device, x)
        for pin, net in nets.items():
            box = pins[pin][0]
            centre, y = box.center().x, extent.top + 1.6
            self.draw(MET4, centre - 0.25, box.top - 0.5, centre + 0.25, y + 0.25)
            for layer in (MET3, MET2, MET1):
                self.square(layer, centre, y, 0.25)
            self.square(VIA3, centre, y, 0.1)
            self.square(VIA2, centre, y, 0.1)
            self.square(VIA1, centre, y, 0.075)
            self.strap(net, centre, y - 0.25)
        return extent

    def tap_line(self, layer_implant, left, bottom, right, top):
        """Tap of 0.29 um along a centre line, with its implant, li and contacts."""
        for layer, half in ((TAP, 0.145), (layer_implant, 0.27), (LI, 0.085)):
            self.draw(layer, left - half, bottom - half, right + half, top + half)
        if top - bottom > right - left:
            steps = int((top - bottom - 0.34) / 0.34)
            for index in range(steps):
                self.square(LICON, left, bottom + 0.34 * (index + 1), 0.085)
        else:
            start = left if left > 0 else 0.0
            steps = int((right - start - 0.34) / 0.34)
            for index in range(steps):
                self.square(LICON, start + 0.34 * (index + 1), bottom, 0.085)

    def deep_well(self, core, axis=False):
        """Deep n-well under an nfet and its guard ring, with an n-well ring on VRECT.

        On the axis only the right half is drawn, and the mirror closes it.
        """
        inner = core.enlarged(WELL_MARGIN, WELL_MARGIN)
        outer = inner.enlarged(WELL_RING, WELL_RING)
        deep = outer.enlarged(-0.5, -0.5)
        line = inner.enlarged(WELL_RING / 2, WELL_RING / 2)
        left = 0.0 if axis else outer.left
        self.draw(DNWELL, 0.0 if axis else deep.left, deep.bottom, deep.right, deep.top)
        self.draw(NWELL, left, inner.top, outer.right, outer.top)
        self.draw(NWELL, left, outer.bottom, outer.right, inner.bottom)
        self.draw(NWELL, inner.right, outer.bottom, outer.right, outer.top)
        start = 0.0 if axis else line.left
        self.tap_line(NSDM, start, line.top, line.right, line.top)
        self.tap_line(NSDM, start, line.bottom, line.right, line.bottom)
        self.tap_line(NSDM, line.right, line.bottom, line.right, line.top)
        if not axis:
            self.draw(NWELL, outer.left, outer.bottom, inner.left, outer.top)
            self.tap_line(NSDM, line.left, line.bottom, line.left, line.top)
        self.ring("VRECT", line.right, line.center().y)
        return outer

    def pfets(self, placed, x, bars):
        """pfets side by side in one n-well, from x outward"""
        well = db.DBox()
        for device, nets in placed:
            boundary = self.transistor(device, nets, x + 0.475, bars)
            well += boundary
            x = boundary.right + GAP - 0.475
        well = well.enlarged(0.475, 0.475)
        self.draw(NWELL, well.left, well.bottom, well.right, well.top)
        return well

    def channel(self, ports, quiet):
        """Track levels above the devices, quiet nets furthest up; returns the top."""
        nets = list(dict.fromkeys(net for net, _, _ in self.straps))
        nets.sort(key=lambda net: net in quiet)
        self.level = {net: FLOOR + index * PITCH for index, net in enumerate(nets)}
        self.ports = ports
        return FLOOR + len(nets) * PITCH

    def finish(self, labels):
        for net, y in self.level.items():
            xs = [x for name, x, _ in self.straps if name == net]
            xs += [x + side * half for name, x, half in self.risers if name == net for side in (-1, 1)]
            self.metal.append((MET2, db.DBox(min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)))
            if net in self.ports:
                self.metal.append((MET2_PIN, db.DBox(min(xs) - 0.3, y - TRACK / 2, min(xs) + 0.3, y + TRACK / 2)))
                self.texts.append((MET2_PIN, net, min(xs), y))
            elif net in labels:
                self.texts.append((MET2_TEXT, net, min(xs), y))
        for net, x, bottom in self.straps:
            y = self.level[net]
            self.metal.append((MET1, db.DBox(x - STRAP / 2, bottom, x + STRAP / 2, y + 0.16)))
            self.metal.append((VIA1, db.DBox(x - 0.075, y - 0.075, x + 0.075, y + 0.075)))

        # pump risers meet their own track
        for net, x, half in self.risers:
            y, reach = self.level[net], min(half, 1.0)
            self.metal.append((MET3, db.DBox(x - reach, y - 0.25, x + reach, y + 0.25)))
            for offset in (offset for offset in (-0.8, 0.0, 0.8) if abs(offset) + 0.2 <= reach):
                for layer in (VIA2, VIA3):
                    self.metal.append((layer, db.DBox(x + offset - 0.1, y - 0.1, x + offset + 0.1, y + 0.1)))

        for layer, box in self.metal:
            self.top.shapes(self.layout.layer(*layer)).insert(box)
        for layer in (MET1, MET2, MET3, MET4, NWELL, DNWELL, TAP, NSDM, PSDM, LI, HVI):
            index = self.layout.layer(*layer)
            merged = db.Region(self.top.shapes(index)).merged()
            self.top.shapes(index).clear()
            self.top.shapes(index).insert(merged)
        for layer, net, x, y in self.texts:
            self.top.shapes(self.layout.layer(*layer)).insert(db.DText(net, db.DTrans(x, y)))
        self.layout.write(str(BUILD / f"{self.top.name}.gds"))


def draw_rectifier():
    instances = {name: (nets, model, sizes) for name, nets, model, sizes in schematic("rectifier")}
    devices, keys = {}, {}
    for name, (nets, model, sizes) in instances.items():
        width, length = float(sizes["w"]), float(sizes["l"])
        key = f"{model.split('_')[0]}{model.split('_')[1]}_{width:g}_{length:g}".replace(".", "p")
        if model.startswith("cap_mim"):
            devices[key] = mim(width, model)
        else:
            fingers = max(1, round(width / FINGER_UM + 0.49))
            devices[key] = mos(model, round(width / fingers, 3), length, nf=fingers)
        keys[name] = key
    row = Mirrored("rectifier", generate(devices))

    def nets(name):
        pins = ("top", "bottom") if instances[name][1].startswith("cap_mim") else ("d", "g", "s", "b")
        return dict(zip(pins, instances[name][0]))

    # The pump capacitors' top plates are the pump nodes, drawn as met4 bars
    # over the transistors. Each half lists RF capacitors from the axis out.
    halves = {}
    for half in "BA":
        x, caps = CAP_GAP / 2, []
        for name in (f"XCIN{half}", f"XCP1{half}", f"XCP2{half}"):
            extent = row.devices[keys[name]][1].dbbox()
            caps.append((name, x))
            x += extent.width() + CAP_GAP
        halves[half] = caps

    # riser of each pump node, at the near edge of its capacitor's top plate
    risers = {}
    for half, caps in halves.items():
        for name, x in caps[1:]:
            _, cell, _, pins = row.devices[keys[name]]
            plate = pins["top"][0].moved(x - cell.dbbox().left, 0)
            width = min(RISER, plate.width() - 0.4)
            risers[name] = (plate.left + 0.2, plate.left + 0.2 + width)

    # devices of each half, stage 1 next to the axis
    bars = {}
    for mirrored, half in ((False, "B"), (True, "A")):
        row.side(mirrored)
        pump = {nets(f"XCP{stage}{half}")["top"]: [] for stage in (1, 2)}
        first = row.transistor(keys[f"XMN1{half}"], nets(f"XMN1{half}"), 0.7, pump)
        outer = row.deep_well(first, axis=True)
        well = row.pfets([(keys[f"XMP1{half}"], nets(f"XMP1{half}")), (keys[f"XMX1{half}"], nets(f"XMX1{half}"))],
                         outer.right - 0.5 + WELL_SPACE, pump)
        left = well.right + WELL_SPACE + WELL_MARGIN + WELL_RING - 0.5
        second = row.transistor(keys[f"XMN2{half}"], nets(f"XMN2{half}"), left, pump)
        outer = row.deep_well(second)
        well = row.pfets([(keys[f"XMP2{half}"], nets(f"XMP2{half}")), (keys[f"XMX2{half}"], nets(f"XMX2{half}"))],
                         outer.right - 0.5 + WELL_SPACE, pump)

        # C_aux beyond the second pump bar, then a substrate tap on VSS
        x = max(well.right, risers[f"XCP2{half}"][1]) + KIND_GAP
        for stage in (1, 2):
            extent = row.capacitor(keys[f"XCX{stage}{half}"], nets(f"XCX{stage}{half}"), x)
            x = extent.right + KIND_GAP
        row.tap_line(PSDM, x, -2.0, x, -0.5)
        row.ring("VSS", x, -1.25)
        row.draw(HVI, 0.0, outer.bottom - 0.5, x + 1.0, outer.top + 0.5)
        bars[half] = pump

    # tracks, then the RF capacitors above them
    base = row.channel(["VRECT", "VSS"], quiet=["VRECT", "VSS", "MID"]) + 2.5
    inputs = {}
    for mirrored, half in ((False, "B"), (True, "A")):
        row.side(mirrored)
        previous = None
        for name, x in halves[half]:
            extent, pins = row.put(keys[name], x, base + row.devices[keys[name]][1].dbbox().height())
            top, bottom = nets(name)["top"], nets(name)["bottom"]
            plate = pins["top"][0]
            if previous is not None:
                height = min(previous.height(), extent.height())
                row.draw(MET3, previous.right, extent.bottom, extent.left, extent.bottom + height)
            previous = extent
            if name.startswith("XCIN"):
                inputs[half] = (plate.transformed(row.mirror), extent.transformed(row.mirror))
                continue

            # riser from the pump bar into the top plate
            left, right = risers[name]
            row.draw(MET4, left, PUMP_BAR[0], right, plate.bottom + 1.0)
            xs = bars[half][top] + [left, right]
            row.draw(MET4, min(xs) - 0.5, PUMP_BAR[0], max(xs) + 0.5, PUMP_BAR[1])
            row.risers.append((top, (row.mirror * db.DPoint((left + right) / 2, 0)).x, (right - left) / 2))

        # RF pin on the outer edge of the outermost plate
        row.draw(MET3_PIN, extent.right - 1.5, extent.center().y - 0.5, extent.right - 0.5, extent.center().y + 0.5)
        row.text(MET3_PIN, bottom, extent.right - 1.0, extent.center().y)

    # Each half of the input capacitor has its top plate on the far input.
    # The two top plates cross the axis at different heights.
    row.side(False)
    height = max(extent.top for _, extent in inputs.values())
    for near, far, y in (("B", "A", height + 3.0), ("A", "B", height + 5.0)):
        plate, far = inputs[near][0], inputs[far][1]
        centre = plate.center().x
        land = far.right - 1.0 if far.center().x < 0 else far.left + 1.0
        row.draw(MET4, centre - 0.5, plate.top - 0.5, centre + 0.5, y + 0.5)
        row.draw(MET4, min(centre, land) - 0.5, y - 0.5, max(centre, land) + 0.5, y + 0.5)
        row.draw(MET3, land - 0.5, far.top - 0.5, land + 0.5, y + 0.5)
        for dx in (-0.2, 0.2):
            for dy in (-0.2, 0.2):
                row.square(VIA3, land + dx, y + dy, 0.1)

    row.finish(["MID", "A1", "B1", "A2", "B2", "GA1", "GB1", "GA2", "GB2"])


CELLS = {"divider": draw_divider, "error_amp": draw_error_amp, "pass_device": draw_pass_device,
         "limiter": draw_limiter, "mim_200p": draw_mim_200p, "rectifier": draw_rectifier}

# ----------------------------------------------------------------------------
# Abstract views
# ----------------------------------------------------------------------------

def write_lef(name):
    """LEF abstract from Magic, pins as labelled and every other shape an obstruction."""
    script = [f"gds read {name}.gds", f"load {name}", f"lef write {name}.lef -hide", "quit -noprompt"]
    (BUILD / f"{name}_lef.tcl").write_text("\n".join(script) + "\n")
    # Magic 8.3.629 crashes in 'lef write' on mim_200p in about two runs of
    # three, at random with the address layout; without address randomization
    # (setarch -R) it wrote the same cell six times of six. A crash still
    # stops the build.
    subprocess.run(["setarch", "-R", "magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), f"{name}_lef.tcl"],
                   cwd=BUILD, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                   stdin=subprocess.DEVNULL)


if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        CELLS[name]()
        write_lef(name)
