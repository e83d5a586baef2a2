# =============================================================================
# window_core.py       drawn window core and window comparator
# =============================================================================
"""Draws the window core blocks into FOLDER/CELL.gds.

    $PYTHON_EXE layout/window_core.py build/layout [CELL ...]
"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oneslope import kit  # noqa: E402

try:
    KIT = kit.root()
except kit.KitError as error:
    sys.exit(f"window_core: {error}")
MAGICRC = f"{KIT}/libs.tech/magic/sky130A.magicrc"
LOGIC_GDS = f"{KIT}/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

# -----------------------------------------------------------------------------
# Layers and rules
# -----------------------------------------------------------------------------

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "tap":  (65, 44), "nsdm": (93, 44),
    "licon":  (66, 44), "li":    (67, 20), "mcon": (67, 44),
    "met1":   (68, 20), "via1":  (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3":   (70, 20), "via3":  (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5":   (72, 20),
}
LABELS = {"li": (67, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["met1", "met2", "met3", "met4", "met5"]

# cut, cut size, pad on the lower metal, pad on the upper metal
VIAS = {
    "met1": ("via1", 0.15, 0.32, 0.32),
    "met2": ("via2", 0.20, 0.37, 0.37),
    "met3": ("via3", 0.20, 0.40, 0.40),
    "met4": ("via4", 0.80, 1.20, 1.60),
}
STUB_WIDTH = {"met2": 0.20, "met4": 1.00, "met5": 1.60}

TRACK_PITCH = 0.80
TRACK_WIDTH = 0.40
TRUNK_PITCH = 1.00
TRUNK_WIDTH = 0.50
CHANNEL_MARGIN = 1.00
GROUP_GAP = 2.00
GRID = 0.005


# -----------------------------------------------------------------------------
# Device generation in Magic
# -----------------------------------------------------------------------------

def generate(devices, folder):
    """Runs Magic once and returns a layout holding one cell per device."""
    # The generators clamp a size that they refuse and go on, so each
    # checked parameter set must still equal the one asked for.
    lines = [
        "proc device {cell device changes} {",
        "    load $cell",
        "    box 0 0 0 0",
        "    set params [sky130::${device}_defaults]",
        "    foreach {key value} $changes { dict set params $key $value }",
        "    set checked [sky130::${device}_check $params]",
        "    foreach {key value} $changes {",
        "        if {[dict get $checked $key] != $value} {",
        "            error \"$cell: $key $value was changed to [dict get $checked $key]\"",
        "        }",
        "    }",
        "    magic::gencell sky130::$device ${cell}_0 {*}$params",
        "    select top cell",
        "    gds write $cell.gds",
        "}",
        "if {[catch {",
    ]
    for cell, (device, changes) in devices.items():
        text = " ".join(f"{key} {value}" for key, value in changes.items())
        lines.append(f"    device {cell} sky130_fd_pr__{device} {{{text}}}")
    lines += [
        "} message]} {",
        '    puts stderr "generator error: $message"',
        "    exit 1",
        "}",
        "quit -noprompt",
    ]
    script = folder / "devices.tcl"
    script.write_text("\n".join(lines) + "\n")

    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script.name],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    (folder / "devices.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "generator error" in result.stderr:
        sys.exit(f"magic failed, see {folder / 'devices.log'}")

    library = db.Layout()
    for cell in devices:
        path = folder / f"{cell}.gds"
        if not path.exists():
            sys.exit(f"magic wrote no {path}")
        library.read(str(path))
    return library


# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


class Pin:
    """A terminal that a stub carries up or down to its net's track."""

    def __init__(self, net, x, y, up, layer="met2"):
        self.net, self.x, self.y, self.up, self.layer = net, x, y, up, layer


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, bottom, top, x, y):
        for metal in METALS[METALS.index(bottom):METALS.index(top)]:
            cut, size, lower, upper = VIAS[metal]
            self.square(cut, x, y, size)
            self.square(metal, x, y, lower)
            self.square(METALS[METALS.index(metal) + 1], x, y, upper)

    def tap_contact(self, x, y):
        """An li1 guard ring point brought up to met2."""
        self.square("mcon", x, y, 0.17)
        self.via("met1", "met2", x, y)

    def label(self, layer, x, y, text):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def place(self, name, x, y, rotate=False):
        cell = self.layout.cell(name)
        trans = turn(rotate, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans


def boxes(layout, name, layer, trans=db.DCplxTrans()):
    """Shapes of one layer in a device cell, as boxes after trans.

    Metal is merged, but a guard ring's tap stays in its four sides.
    """
    cell = layout.cell(name)
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    if layer != "tap":
        region.merge()
    return [trans * polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def turn(rotate, x=0.0, y=0.0):
    return db.DCplxTrans(1, 90 if rotate else 0, False, db.DVector(x, y))


def outline(layout, name, rotate=False):
    return turn(rotate) * layout.cell(name).dbbox()


# -----------------------------------------------------------------------------
# Groups of devices
# -----------------------------------------------------------------------------

class Units:
    """MOS units of one size side by side, sharing their guard ring sides.

    Each unit is (drain, gate, source). Alternate fingers of a unit take
    source and drain, and all of its gate contacts are joined in metal 1.
    """

    def __init__(self, device, units, body, rotate=False):
        self.device, self.units, self.body, self.rotate = device, units, body, rotate

    def size(self, layout):
        box = outline(layout, self.device, self.rotate)
        taps = [b for b in boxes(layout, self.device, "tap", turn(self.rotate)) if b.height() > b.width()]
        self.pitch = max(b.center().x for b in taps) - min(b.center().x for b in taps)
        self.ring_x = min(b.center().x for b in taps) - box.left
        return (len(self.units) - 1) * self.pitch + box.width(), box.height()

    def draw(self, canvas, left, middle):
        layout = canvas.layout
        box = outline(layout, self.device, self.rotate)
        pins = []
        for index, (drain, gate, source) in enumerate(self.units):
            x = left - box.left + index * self.pitch
            trans = canvas.place(self.device, x, middle - box.center().y, self.rotate)
            pins += self.unit_pins(canvas, trans, drain, gate, source)

        # A turned unit has no gate contact on its right side, so its ring
        # is tapped there.
        if self.rotate:
            ring_x = left + (len(self.units) - 1) * self.pitch + box.width() - self.ring_x
        else:
            ring_x = left + self.ring_x
        canvas.tap_contact(ring_x, middle)
        pins.append(Pin(self.body, ring_x, middle, up=False))
        return pins

    def unit_pins(self, canvas, trans, drain, gate, source):
        layout = canvas.layout
        metal = boxes(layout, self.device, "met1")
        centre = layout.cell(self.device).dbbox().center()
        strips = sorted((b for b in metal if b.height() > b.width()), key=lambda b: b.center().x)
        pads = [b for b in metal if b.height() <= b.width()]
        pins = []

        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            placed = trans * strip
            x, y, up = placed.center().x, placed.center().y, False
            if placed.width() > placed.height():
                # Neighbouring strips of a short gate are too close for
                # side-by-side vias, so the vias are staggered along them.
                offset = min(1.0, placed.width() / 2 - 0.16)
                x += offset if index % 2 else -offset
                up = y > (trans * centre).y
            canvas.via("met1", "met2", x, y)
            pins.append(Pin(net, x, y, up))

        for side in (1, -1):
            row = [b for b in pads if (b.center().y - centre.y) * side > 0]
            if not row:
                continue
            bar = db.DBox(min(b.left for b in row), row[0].bottom, max(b.right for b in row), row[0].top)
            placed = trans * bar
            canvas.rect("met1", placed.left, placed.bottom, placed.right, placed.top)
            if placed.height() > placed.width():
                x, y, up = placed.center().x - 0.10, placed.top - 0.30, True
            else:
                middle_pad = trans * sorted(row, key=lambda b: b.center().x)[len(row) // 2]
                x, y, up = middle_pad.center().x, placed.center().y, side > 0
            canvas.via("met1", "met2", x, y)
            pins.append(Pin(gate, x, y, up))
        return pins


class Deep(Units):
    """One MOS unit in its own deep n-well, with an n-tap ring in the n-well ring."""

    # Edges out from the unit. The n-well ring overlaps the deep n-well by
    # 1.1 um inside and 0.45 um outside, against 1.03 and 0.4 in the rules.
    INNER = 0.60
    RING  = 1.375
    DEEP  = 1.70
    OUTER = 2.15

    def __init__(self, device, unit, body, well, rotate=False):
        super().__init__(device, [unit], body, rotate)
        self.well = well

    def size(self, layout):
        width, height = super().size(layout)
        return width + 2 * self.OUTER, height + 2 * self.OUTER

    def draw(self, canvas, left, middle):
        pins = super().draw(canvas, left + self.OUTER, middle)
        box = outline(canvas.layout, self.device, self.rotate)
        box = box.moved(db.DVector(left + self.OUTER - box.left, middle - box.center().y))

        deep = box.enlarged(self.DEEP, self.DEEP)
        canvas.rect("dnwell", deep.left, deep.bottom, deep.right, deep.top)
        outer, inner = box.enlarged(self.OUTER, self.OUTER), box.enlarged(self.INNER, self.INNER)
        ring = box.enlarged(self.RING, self.RING)
        frame(canvas, "nwell", outer, inner)
        for layer, half in (("nsdm", 0.21), ("tap", 0.085), ("li", 0.085)):
            frame(canvas, layer, ring.enlarged(half, half), ring.enlarged(-half, -half))

        # licons stay clear of the ring corners
        for start, end, fixed, vertical in (
                (ring.bottom, ring.top, ring.left, True), (ring.bottom, ring.top, ring.right, True),
                (ring.left, ring.right, ring.bottom, False), (ring.left, ring.right, ring.top, False)):
            count = int((end - start - 0.8) / 0.5)
            for step in range(count + 1):
                along = start + 0.4 + step * 0.5 + (end - start - 0.8 - count * 0.5) / 2
                x, y = (fixed, along) if vertical else (along, fixed)
                canvas.square("licon", x, y, 0.17)

        canvas.tap_contact(ring.left, middle)
        pins.append(Pin(self.well, ring.left, middle, up=False))
        return pins


def frame(canvas, layer, outer, inner):
    canvas.rect(layer, outer.left, outer.bottom, inner.left, outer.top)
    canvas.rect(layer, inner.right, outer.bottom, outer.right, outer.top)
    canvas.rect(layer, inner.left, outer.bottom, inner.right, inner.bottom)
    canvas.rect(layer, inner.left, inner.top, inner.right, outer.top)


class Resistor:
    """Side-by-side res_xhigh_po segments in series, with a shorted dummy at each end."""

    def __init__(self, device, ends, body):
        self.device, self.ends, self.body = device, ends, body

    def size(self, layout):
        box = outline(layout, self.device)
        return box.width(), box.height()

    def draw(self, canvas, left, middle):
        layout = canvas.layout
        box = outline(layout, self.device)
        trans = canvas.place(self.device, left - box.left, middle - box.center().y)
        pads = sorted(boxes(layout, self.device, "met1", trans), key=lambda b: (b.center().x, b.center().y))
        bottoms, tops = pads[0::2], pads[1::2]
        segments = len(tops) - 2
        ring = [b for b in boxes(layout, self.device, "tap", trans) if b.width() > b.height()]
        ring_bottom, ring_top = min(b.center().y for b in ring), max(b.center().y for b in ring)

        # dummies shorted to the guard ring at both ends
        for pad in (bottoms[0], bottoms[-1], tops[0], tops[-1]):
            ring_y = ring_top if pad.center().y > middle else ring_bottom
            canvas.rect("met1", pad.left, pad.center().y, pad.right, ring_y + (0.145 if ring_y > middle else -0.145))
            canvas.square("mcon", pad.center().x, ring_y, 0.17)

        pins = [Pin(self.body, pad.center().x, pad.center().y, up=True) for pad in (tops[0], tops[-1])]
        pins.append(Pin(self.ends[0], tops[1].center().x, tops[1].center().y, up=True))
        pins.append(Pin(self.ends[1], tops[segments].center().x, tops[segments].center().y, up=True))
        for pin in pins:
            canvas.via("met1", "met2", pin.x, pin.y)

        # series links, alternately at the bottom and the top
        for index in range(1, segments):
            row = bottoms if index % 2 else tops
            first, second = row[index], row[index + 1]
            canvas.rect("met1", first.left, first.bottom, second.right, first.top)
        return pins


# -----------------------------------------------------------------------------
# Rows, channels and trunks
# -----------------------------------------------------------------------------

class Router:
    """Rows of groups, each net on its own met3 track in the channels above
    and below a row, and met4 trunks at the left joining the channels.

    Tracks run down each channel, and trunks out from the rows, in
    alphabetical order or else in the order given. A channel leaves one
    empty track ahead of the first apart net that follows other nets.
    """

    def __init__(self, layout, top, order=(), apart=(), pitch=TRACK_PITCH):
        self.layout, self.top = layout, top
        self.rank = {net: index for index, net in enumerate(order)}
        self.apart, self.pitch = set(apart), pitch
        self.canvas = Canvas(layout, top)
        self.cursor = 0.0
        self.tracks = {}          # (net, y): x of each stub

    def ordered(self, nets):
        return sorted(nets, key=lambda net: (self.rank.get(net, len(self.rank)), net))

    def channel(self, nets, margin):
        """Gives each net a track level in a channel below the cursor."""
        top = self.cursor - margin - TRACK_WIDTH / 2
        slots, slot = {}, 0
        for index, net in enumerate(self.ordered(nets)):
            if index and net in self.apart and not any(other in self.apart for other in slots):
                slot += 1
            slots[net] = slot
            slot += 1
        level = {net: top - place * self.pitch for net, place in slots.items()}
        self.cursor -= margin + (self.pitch * (slot - 1) + TRACK_WIDTH + margin if nets else 0)
        return level

    def row(self, name, groups):
        """Places the groups side by side in a row cell, between its two channels."""
        cell = self.layout.create_cell(name)
        canvas = Canvas(self.layout, cell)
        sizes = [group.size(self.layout) for group in groups]
        height = max(h for _, h in sizes)
        margin = max(getattr(group, "MARGIN", CHANNEL_MARGIN) for group in groups)
        pins, left = [], 0.0
        for group, (width, _) in zip(groups, sizes):
            pins += group.draw(canvas, left, 0.0)
            left += width + GROUP_GAP

        above = self.channel({pin.net for pin in pins if pin.up}, margin)
        shift = snap(self.cursor - height / 2)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, shift))))
        self.cursor -= height
        below = self.channel({pin.net for pin in pins if not pin.up}, margin)

        for pin in pins:
            y = (above if pin.up else below)[pin.net]
            half = STUB_WIDTH[pin.layer] / 2
            self.canvas.rect(pin.layer, pin.x - half, pin.y + shift, pin.x + half, y)
            self.canvas.via(*sorted(("met3", pin.layer), key=METALS.index), pin.x, y)
            self.tracks.setdefault((pin.net, y), []).append(pin.x)

    def trunks(self, labels, local=()):
        """Joins each net's tracks by a met4 trunk at the left, and labels the nets.

        A local net's trunk runs instead at the median of its stubs, which
        keeps its tracks short.
        """
        nets = self.ordered({net for net, _ in self.tracks})
        shared = [net for net in nets if sum(key[0] == net for key in self.tracks) > 1]
        places = {net: -2.0 - index * TRUNK_PITCH for index, net in enumerate(n for n in shared if n not in local)}
        for net in local:
            stubs = sorted(x for (name, _), xs in self.tracks.items() if name == net for x in xs)
            places[net] = stubs[len(stubs) // 2]
        for net, x in places.items():
            levels = [y for name, y in self.tracks if name == net]
            self.canvas.rect("met4", x - TRUNK_WIDTH / 2, min(levels) - 0.2, x + TRUNK_WIDTH / 2, max(levels) + 0.2)
            for y in levels:
                self.canvas.via("met3", "met4", x, y)
                self.tracks[net, y].append(x)

        for (net, y), xs in self.tracks.items():
            self.canvas.rect("met3", min(xs) - 0.2, y - TRACK_WIDTH / 2, max(xs) + 0.2, y + TRACK_WIDTH / 2)
        for net in labels:
            y, xs = next((y, xs) for (name, y), xs in self.tracks.items() if name == net)
            self.canvas.label("met3", max(xs), y, net)


class Capacitors:
    """Two-row ramp capacitor array, and single MIM capacitors beside it.

    Each array row reaches its top plates from outside the array, so no
    plate line runs over a capacitor of the other net. The first net's
    lines are met5 and the second net's met4.
    """

    # unrelated met3 keeps 1.34 um from a MIM (capm.11)
    MARGIN = 2.0
    SIDE = 4.0
    LINES = 4.5
    ROW_GAP = 1.0

    def __init__(self, unit, pattern, bottom, singles):
        self.unit, self.pattern, self.bottom, self.singles = unit, pattern, bottom, singles

    def size(self, layout):
        unit = outline(layout, self.unit)
        width = 2 * self.SIDE + len(self.pattern[0]) * unit.width()
        height = 2 * self.LINES + 2 * unit.height() + self.ROW_GAP
        for name, _, _ in self.singles:
            box = outline(layout, name)
            width += GROUP_GAP + box.width()
            height = max(height, box.height())
        return width, height

    def draw(self, canvas, left, middle):
        layout = canvas.layout
        unit = outline(layout, self.unit)
        _, height = self.size(layout)
        top = middle + height / 2
        first, second = self.pattern[0][0], self.pattern[0][1]
        array_left = left + self.SIDE
        array_right = array_left + len(self.pattern[0]) * unit.width()
        array_top = top - self.LINES
        first_x, second_x, bottom_x = left + 0.8, array_right + 1.5, array_left - 1.3
        ends = {}

        for row, nets in enumerate(self.pattern):
            side = 1 if row == 0 else -1
            y = array_top - unit.height() / 2 - row * (unit.height() + self.ROW_GAP)
            edge = y + side * unit.height() / 2
            near, far = edge + side * 1.5, edge + side * 3.5
            stubs = {first: [], second: []}
            for column, net in enumerate(nets):
                x = array_left + (column + 0.5) * unit.width() - unit.center().x
                trans = canvas.place(self.unit, x, y - unit.center().y)
                plate = max(boxes(layout, self.unit, "met4", trans), key=lambda b: b.width())
                plate_edge = plate.top if side > 0 else plate.bottom
                x = plate.center().x
                if net == first:
                    # A via4 across the edge of the plate contact array splits
                    # it in Magic (via3.1), so it sits well inside.
                    canvas.via("met4", "met5", x, plate_edge - side * 3.0)
                    canvas.rect("met5", x - 0.8, plate_edge - side * 3.6, x + 0.8, far)
                else:
                    canvas.rect("met4", x - 0.5, plate_edge - side * 0.5, x + 0.5, near)
                stubs[net].append(x)
            canvas.rect("met5", first_x - 0.8, far - 0.8, max(stubs[first]) + 0.8, far + 0.8)
            canvas.rect("met4", min(stubs[second]) - 0.5, near - 0.5, second_x + 0.5, near + 0.5)
            ends[row] = (near, far)
            if row:
                canvas.rect("met3", array_left, y + unit.height() / 2, array_right, y + unit.height() / 2 + self.ROW_GAP)

        (near_top, far_top), (near_bottom, far_bottom) = ends[0], ends[1]
        canvas.rect("met5", first_x - 0.8, far_bottom - 0.8, first_x + 0.8, far_top + 0.8)
        canvas.rect("met4", second_x - 0.5, near_bottom - 0.5, second_x + 0.5, near_top + 0.5)
        pins = [Pin(first, first_x, far_top, up=True, layer="met5"),
                Pin(second, second_x, near_top, up=True, layer="met4")]

        # bottom plates, tapped from a met3 tab at the left of the upper row
        tab_y = array_top - unit.height() / 2
        canvas.rect("met3", bottom_x - 0.5, tab_y - 1.0, array_left, tab_y + 1.0)
        canvas.via("met3", "met4", bottom_x, tab_y)
        pins.append(Pin(self.bottom, bottom_x, tab_y, up=True, layer="met4"))

        x = second_x + 0.5 + GROUP_GAP
        for name, plate_net, bottom_net in self.singles:
            box = outline(layout, name)
            trans = canvas.place(name, x - box.left, top - box.top)
            plate, strip = sorted(boxes(layout, name, "met4", trans), key=lambda b: -b.width())
            pins.append(Pin(plate_net, plate.center().x, plate.top - 0.5, up=True, layer="met4"))
            pins.append(Pin(bottom_net, strip.center().x, strip.top - 0.5, up=True, layer="met4"))
            x += box.width() + GROUP_GAP
        return pins


class Mim:
    """One MIM capacitor, both plates reached from the channel above."""

    MARGIN = Capacitors.MARGIN

    def __init__(self, device, plate, bottom):
        self.device, self.plate, self.bottom = device, plate, bottom

    def size(self, layout):
        box = outline(layout, self.device)
        return box.width(), box.height()

    def draw(self, canvas, left, middle):
        box = outline(canvas.layout, self.device)
        trans = canvas.place(self.device, left - box.left, middle - box.center().y)
        plate, strip = sorted(boxes(canvas.layout, self.device, "met4", trans), key=lambda b: -b.width())
        return [Pin(self.plate, plate.center().x, plate.top - 0.5, up=True, layer="met4"),
                Pin(self.bottom, strip.center().x, strip.top - 0.5, up=True, layer="met4")]


class Logic:
    """A kit logic cell with the kit tap cell at its left, which ties its
    wells to the rails. Each pin is taken up at its li1 label nearest the
    middle, because the outer labels leave no room for a met1 pad."""

    TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"

    def __init__(self, name, pins, power, ground):
        self.name, self.pins, self.power, self.ground = name, pins, power, ground

    def size(self, layout):
        tap, cell = outline(layout, self.TAP), outline(layout, self.name)
        site = max(b.right for b in boxes(layout, self.TAP, "met1"))
        return site - tap.left + cell.right, cell.height()

    def draw(self, canvas, left, middle):
        layout = canvas.layout
        cell = layout.cell(self.name)
        tap_trans = canvas.place(self.TAP, left - outline(layout, self.TAP).left, middle - cell.dbbox().center().y)
        ground, power = sorted(boxes(layout, self.TAP, "met1", tap_trans), key=lambda b: b.center().y)
        trans = canvas.place(self.name, power.right, tap_trans.disp.y)
        pins = [Pin(self.power, power.center().x, power.center().y, up=True),
                Pin(self.ground, ground.center().x, ground.center().y, up=False)]
        for pin in pins:
            canvas.via("met1", "met2", pin.x, pin.y)

        points = {}
        for text in cell.shapes(layout.layer(*LABELS["li"])).each():
            point = trans * text.dbbox().center()
            if text.text_string in self.pins:
                points.setdefault(text.text_string, []).append(point)
        for name, (net, up) in self.pins.items():
            point = min(points[name], key=lambda p: abs(p.y - middle))
            canvas.square("mcon", point.x, point.y, 0.17)
            canvas.via("met1", "met2", point.x, point.y)
            pins.append(Pin(net, point.x, point.y, up))
        return pins


# -----------------------------------------------------------------------------
# Window oscillator core
# -----------------------------------------------------------------------------

def mos(kind, w, l, fingers=1, **changes):
    return (kind, {"w": w / fingers, "l": l, "nf": fingers, "botc": 0, **changes})


WINDOW_OSC_CORE_DEVICES = {
    "pfet_w4_l2":     mos("pfet_01v8", 4, 2),
    "pfet_w1_l0p5":   mos("pfet_01v8", 1, 0.5),
    "pfet_w1_l16":    mos("pfet_01v8", 1, 16),
    "pfet_w10_l0p5":  mos("pfet_01v8", 10, 0.5),
    "pfet_w4_l0p5x2": mos("pfet_01v8", 4, 0.5, 2),
    "pfet_w8_l1":     mos("pfet_01v8", 8, 1),
    "nfet_w1_l4":     mos("nfet_01v8", 1, 4),
    "nfet_w1_l16":    mos("nfet_01v8", 1, 16),
    "nfet_w0p42_l1":  mos("nfet_01v8", 0.42, 1),
    "nfet_w160_l0p5": mos("nfet_01v8", 160, 0.5, 16),
    "nfet_w50_l0p15": mos("nfet_01v8", 50, 0.15),
    "res_window":     ("res_xhigh_po_1p41", {"l": 71.7, "nx": 12}),
    "cap_ramp":       ("cap_mim_m3_1", {"w": 24.5, "l": 24.5}),
    "cap_shift":      ("cap_mim_m3_1", {"w": 22, "l": 22}),
    "cap_ota":        ("cap_mim_m3_1", {"w": 11, "l": 11}),
}

WINDOW_OSC_CORE_LABELS = [
    "vdd", "vss", "vref", "ibias", "rst_a", "rst_b", "vcap_a", "vcap_b", "rw_top", "rw_sense",
    "ota_tail", "ota_out", "ota_mirror", "mirror_drain", "mirror_top", "mirror_gate", "leg_a", "bias_n",
]


def window_osc_core(layout):
    top = layout.create_cell("window_osc_core")
    router = Router(layout, top)

    # bias, tail and start-up units
    dummy_p = ("vdd", "vdd", "vdd")
    diode = ("ibias", "ibias", "vdd")
    bias_turn = ("bias_n", "ibias", "vdd")
    tail = ("ota_tail", "ibias", "vdd")
    boost = ("start_boost", "ibias", "vdd")
    bias = [dummy_p, boost, boost, boost, diode, bias_turn, diode, boost, diode, tail, diode,
            boost, boost, boost, dummy_p]

    # mirror 10:1:1 with the start sense unit at the centre
    unit_in = ("mirror_top", "mirror_gate", "vdd")
    unit_a = ("leg_a", "mirror_gate", "vdd")
    unit_b = ("leg_b", "mirror_gate", "vdd")
    start_sense = ("start_n", "mirror_gate", "vdd")
    mirror = [dummy_p] + [unit_in] * 3 + [unit_a] + [unit_in] * 2 + [start_sense] + [unit_in] * 2 + \
        [unit_b] + [unit_in] * 3 + [dummy_p]

    router.row("window_osc_core_bias", [
        Units("pfet_w4_l2", bias, "vdd"),
        Units("pfet_w1_l0p5", [("ota_tail", "start_n", "start_boost")], "vdd"),
        Units("pfet_w1_l16", mirror, "vdd", rotate=True),
    ])

    # cascodes and OTA input pair, ABBA in each group of four
    cascode = ("mirror_drain", "mirror_gate", "mirror_top")
    reference = ("ota_mirror", "vref", "ota_tail")
    feedback = ("ota_out", "rw_sense", "ota_tail")
    dummy_pair = ("ota_tail", "ota_tail", "ota_tail")
    router.row("window_osc_core_pair", [
        Units("pfet_w10_l0p5", [dummy_p] + [cascode] * 5, "vdd"),
        Units("pfet_w4_l0p5x2", [("vcap_a", "mirror_gate", "leg_a"), ("vcap_b", "mirror_gate", "leg_b")], "vdd"),
        Units("pfet_w10_l0p5", [cascode] * 5 + [dummy_p], "vdd"),
        Units("pfet_w8_l1", [dummy_pair] + [reference, feedback, feedback, reference] * 4 + [dummy_pair], "ota_tail"),
    ])

    # sinks, OTA loads, reset switches, level shift and follower
    dummy_n = ("vss", "vss", "vss")
    shift_sink = ("mirror_gate", "bias_n", "vss")
    router.row("window_osc_core_sinks", [
        Units("nfet_w1_l4", [dummy_n, shift_sink, shift_sink, ("bias_n", "bias_n", "vss"),
                             ("start_n", "bias_n", "vss"), shift_sink, shift_sink, dummy_n], "vss"),
        Units("nfet_w1_l16", [dummy_n, ("ota_mirror", "ota_mirror", "vss"), ("ota_out", "ota_mirror", "vss"),
                              dummy_n], "vss", rotate=True),
        Units("nfet_w0p42_l1", [("vcap_a", "rst_a", "switch_a"), ("switch_a", "rst_a", "vss"),
                                ("switch_b", "rst_b", "vss"), ("vcap_b", "rst_b", "switch_b")], "vss"),
        Units("nfet_w160_l0p5", [("vdd", "mirror_drain", "mirror_gate")], "vss"),
        Deep("nfet_w50_l0p15", ("mirror_drain", "ota_out", "rw_top"), "rw_top", "vdd", rotate=True),
    ])

    # ramp capacitors, compensation and window resistor
    router.row("window_osc_core_caps", [
        Capacitors("cap_ramp", [["vcap_a", "vcap_b"] * 2, ["vcap_b", "vcap_a"] * 2], "vss",
                   [("cap_shift", "mirror_drain", "mirror_gate"), ("cap_ota", "ota_out", "vss")]),
        Resistor("res_window", ("rw_top", "vss"), "vss"),
    ])

    router.trunks(WINDOW_OSC_CORE_LABELS)
    return top


# -----------------------------------------------------------------------------
# Window comparator
# -----------------------------------------------------------------------------

# The input pair, the load pair and xm9 have their gate contacts at the
# bottom, so the tail and mirror each stay in the lower channel of their
# row. Gates of 0.5 um keep theirs on top, because the source and drain
# stubs beside a bottom contact break met2 spacing.
WINDOW_CMP_DEVICES = {
    "pfet_w2_l2":          mos("pfet_01v8", 2, 2),
    "pfet_w4_l2x2":        mos("pfet_01v8", 4, 2, 2),
    "pfet_lvt_w3_l4":      mos("pfet_01v8_lvt", 3, 4, topc=0, botc=1),
    "nfet_lvt_w4_l4":      mos("nfet_01v8_lvt", 4, 4, topc=0, botc=1),
    "nfet_lvt_w0p42_l0p5": mos("nfet_01v8_lvt", 0.42, 0.5),
    "nfet_lvt_w0p42_l12":  mos("nfet_01v8_lvt", 0.42, 12, topc=0, botc=1),
    "nfet_w0p42_l0p5":     mos("nfet_01v8", 0.42, 0.5),
    "cap_decouple":        ("cap_mim_m3_1", {"w": 20, "l": 20}),
    "cap_tail":            ("cap_mim_m3_1", {"w": 27, "l": 27}),
}

WINDOW_CMP_BUFFER = "sky130_fd_sc_hd__buf_1"
CMP_TRACK_PITCH   = 1.00

WINDOW_CMP_LABELS = ["vdd", "vss", "vref", "vin", "ibias", "out", "tail", "stage1"]


def logic_cells(layout, names):
    """Copies kit logic cells into the layout."""
    library = db.Layout()
    library.read(LOGIC_GDS)
    for name in names:
        layout.create_cell(name).copy_tree(library.cell(name))


def window_cmp(layout):
    # Wire capacitance on stage1 and stage2 sets most of the delay, and
    # coupling between them counts with the stage 2 gain (8 fF of it in
    # neighbouring tracks gave over 600 ns). stage2 therefore stays in one
    # channel, two tracks from stage1, and stage1 and mirror are joined over
    # their stubs instead of at the left.
    #
    # The tail, mirror and stage1 follow the supply through any coupling to
    # vdd or ibias, which moves the trip under supply ripple (doc/failures.rst,
    # 6.4 and 4.11). Their tracks therefore run first in each channel, and the
    # supply nets keep one empty track away.
    top = layout.create_cell("window_cmp")
    router = Router(layout, top, order=["tail", "vin", "vref", "stage1", "mirror", "hyst", "stage2", "vss", "ibias",
                                        "vdd", "out"], apart=["vss", "ibias", "vdd", "out"], pitch=CMP_TRACK_PITCH)
    logic_cells(layout, [WINDOW_CMP_BUFFER, Logic.TAP])

    # input pair, two units each in ABBA, stage1 inside
    vin_unit = ("stage1", "vin", "tail")
    vref_unit = ("mirror", "vref", "tail")
    dummy_pair = ("tail", "tail", "tail")

    # Bias and tail units. The third tail unit sits three places right of
    # the diode, against two on its left, so the tail centroid is the diode.
    dummy_p = ("vdd", "vdd", "vdd")
    diode = ("ibias", "ibias", "vdd")
    tail = ("tail", "ibias", "vdd")
    router.row("window_cmp_pmos", [
        Units("pfet_lvt_w3_l4", [dummy_pair, vref_unit, vin_unit, vin_unit, vref_unit, dummy_pair], "tail"),
        Units("pfet_w2_l2", [dummy_p, tail, tail, diode, dummy_p, dummy_p, tail, dummy_p], "vdd"),
    ])

    # Pair loads under the pair, then hysteresis, second stage and buffer.
    # The stage 2 load (xm6a and xm6b) is one two-finger device beside xm5
    # rather than two units of the bias row, so stage2 stays short.
    dummy_n = ("vss", "vss", "vss")
    router.row("window_cmp_nmos", [
        Units("nfet_lvt_w4_l4", [dummy_n, ("mirror", "mirror", "vss"), ("stage1", "mirror", "vss"), dummy_n], "vss"),
        Units("nfet_w0p42_l0p5", [("stage1", "out", "hyst")], "vss"),
        Units("nfet_lvt_w0p42_l0p5", [("stage2", "stage1", "stage1"), ("stage2", "stage1", "vss")], "vss"),
        Units("pfet_w4_l2x2", [("stage2", "ibias", "vdd")], "vdd"),
        Logic(WINDOW_CMP_BUFFER, {"A": ("stage2", False), "X": ("out", True)}, "vdd", "vss"),
        Units("nfet_lvt_w0p42_l12", [("hyst", "mirror", "vss")], "vss"),
    ])

    # bias gate decoupling and tail capacitor
    router.row("window_cmp_cap", [Mim("cap_tail", "tail", "vss"), Mim("cap_tail", "tail", "vss"),
                                  Mim("cap_decouple", "ibias", "vdd")])

    router.trunks(WINDOW_CMP_LABELS, local=["stage1", "mirror"])
    return top


BLOCKS = {
    "window_osc_core": (WINDOW_OSC_CORE_DEVICES, window_osc_core),
    "window_cmp":      (WINDOW_CMP_DEVICES, window_cmp),
}


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    if len(sys.argv) < 2:
        sys.exit("usage: window_core.py FOLDER [CELL ...]")
    folder = Path(sys.argv[1])
    for name in sys.argv[2:] or list(BLOCKS):
        devices, draw = BLOCKS[name]
        work = folder / f"{name}_devices"
        work.mkdir(parents=True, exist_ok=True)
        layout = generate(devices, work)
        draw(layout)
        layout.write(str(folder / f"{name}.gds"))
        print(f"wrote {folder / name}.gds")


if __name__ == "__main__":
    main()
