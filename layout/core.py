# Layout of core: MIM array, switches and both amplifiers, drawn with klayout.db
import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "hvi": (75, 20), "lvid": (81, 60), "hvntm": (125, 20), "rpm": (86, 20),
}
LABELS = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# column widths and the routing grid
SD = 0.5            # source/drain column
GRID = 1.6          # pickup pitch within one row
TRACK = 1.0         # channel track pitch
GAP = 2.0           # between devices
UNIT = 11.03        # MIM unit, 0.25 pF
# The virtual grounds stay out of the channel, where every crossing would couple them to a
# switching net. Each runs on met4 from its array spine over its reset switch to its input pair.
RAIL_NETS = ("vgp", "vgn")
SWITCHING = ("ph1", "ph1c", "ph1d", "ph2", "pos", "neg", "gte", "lte")
PITCH_X = 12.6      # bottom plates 1.2 um apart (capm.2b)
PITCH_Y = 17.5      # a vgp and a vgn line between rows, each well clear of the units beside it


# netlist

def read_subckt(path, name):
    """Devices of one .subckt as {instance: (model, nets, params)}, with its port list."""
    text = Path(path).read_text().replace("\n+", " ")
    ports, devices, inside = [], {}, False
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            params = dict(w.split("=") for w in words if "=" in w)
            nets = [w for w in words[1:] if "=" not in w]
            devices[words[0]] = (nets[-1], nets[:-1], params)
    return ports, devices


def core_devices():
    """Every device of core, flattened, with core-level net names."""
    core_ports, core = read_subckt(ROOT / "circuit/core.spice", "core")
    cells = {
        "ota": read_subckt(ROOT / "circuit/ota.spice", "ota"),
        "sc_network": read_subckt(ROOT / "circuit/sc_network.spice", "sc_network"),
    }
    flat = {}
    for inst, (model, nets, _) in core.items():
        if model not in cells:
            sys.exit(f"core.py: {inst} is a {model}, which core cannot draw")
        ports, devices = cells[model]
        bind = dict(zip(ports, nets))
        for name, (dmodel, dnets, params) in devices.items():
            # the network's inner nets (bp1 ... bn4) keep their names, which core does not use
            mapped = [bind.get(n, n if model == "sc_network" else f"{inst}.{n}") for n in dnets]
            flat[f"{inst}.{name}"] = (dmodel, mapped, params)
    return core_ports, flat


def um(value):
    return float(re.sub(r"u$", "", str(value)))


# drawing

class Canvas:
    """Flat drawing into the top cell. A row maps its own (x, y) so that local y grows away from the channel."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {k: layout.layer(*v) for k, v in LAYERS.items()}
        self.label_index = {k: layout.layer(*v) for k, v in LABELS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.index[layer]).insert(box)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.label_index[layer]).insert(db.DText(text, db.DTrans(x, y)))


class Row:
    def __init__(self, canvas, y0, flip):
        self.canvas, self.y0, self.flip = canvas, y0, flip
        self.pickups = []
        self.used = set()
        self.parity = 1 if flip else 0
        self.far = 0.0
        self.rail_drops = []
        self.items = []
        self.reverse = False

    def gy(self, y):
        return self.y0 - y if self.flip else self.y0 + y

    def rect(self, layer, x0, y0, x1, y1):
        self.canvas.rect(layer, x0, self.gy(y0), x1, self.gy(y1))

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin):
        """A centred array of square cuts inside a box."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - 2 * margin + space) // pitch))
        ny = max(1, int((y1 - y0 - 2 * margin + space) // pitch))
        sx = (x0 + x1 - nx * pitch + space) / 2
        sy = (y0 + y1 - ny * pitch + space) / 2
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def grid_points(self, x0, x1):
        first = int(x0 // GRID) - 1
        columns = range(first, first + int((x1 - x0) // GRID) + 4)
        for k in reversed(columns) if self.reverse else columns:
            x = round(k * GRID + self.parity * GRID / 2, 3)
            if x0 <= x <= x1 and x not in self.used:
                yield x

    def pickup(self, net, kind, x0, x1, y):
        """Claim a free grid column over a strap (x0..x1 at local y) and stack vias down to met3."""
        for x in self.grid_points(x0 + 0.3, x1 - 0.3):
            self.used.add(x)
            if kind == "met1":
                self.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                self.rect("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            if kind in ("met1", "met2"):
                self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            self.rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            if net in RAIL_NETS:
                self.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
                self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                self.rect("met4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
                self.rail_drops.append((net, x, y))
            else:
                self.pickups.append((net, x, self.gy(y)))
            return x
        sys.exit(f"core.py: no free column for {net} between {x0:.2f} and {x1:.2f}")


def mos(row, x, model, nets, params, pair=None):
    """A multi-finger MOS at x. pair=(nets_b) interleaves a second device in units of two fingers.

    With params["replica"] only the wiring is drawn, on field oxide, so that no device is formed."""
    drain, gate, source, _ = nets
    replica = params.get("replica", False)
    length = um(params["L"])
    fingers = int(params.get("nf", 1))
    width = um(params["W"]) / fingers
    pmos = "pfet" in model
    step = SD + length
    if pair:
        columns = 2 * fingers + 1
    else:
        columns = fingers + 1
    gates = columns - 1
    right = columns * SD + gates * length
    span = max(right, 3 * GRID + 0.6 + (2 * GRID if pair else 0))
    impl = "psdm" if pmos else "nsdm"

    if replica:
        model = ""
    else:
        row.rect("diff", x, 0, x + right, width)
        row.rect(impl, x - 0.125, -0.125, x + right + 0.125, width + 0.125)
    if "lvt" in model or "nvt" in model:
        row.rect("lvtn", x - 0.18, -0.18, x + right + 0.18, width + 0.18)
    if "nvt" in model:
        # native device: thick oxide over the whole device, native and tip-implant markers over the diffusion
        row.rect("hvi", x - 0.6, -1.2, x + span + 0.6, width + 1.0)
        row.rect("lvid", x - 0.1, -0.1, x + right + 0.1, width + 0.1)
        row.rect("hvntm", x - 0.185, -0.185, x + right + 0.185, width + 0.185)

    # source and drain columns
    ymid = width / 2
    y_source = width * 0.3 if pair else ymid
    y_drain_b = width * 0.7
    nlicon = max(1, int((width - 0.12 + 0.17) // 0.34))
    nmcon = max(1, int((width - 0.2 + 0.19) // 0.36))
    for i in range(columns):
        cx = x + i * step + SD / 2
        for j in range(0 if replica else nlicon):
            ly = ymid + (j - (nlicon - 1) / 2) * 0.34
            row.rect("licon", cx - 0.085, ly - 0.085, cx + 0.085, ly + 0.085)
        row.rect("li", cx - 0.165, 0, cx + 0.165, width)
        for j in range(nmcon):
            my = ymid + (j - (nmcon - 1) / 2) * 0.36
            row.rect("mcon", cx - 0.085, my - 0.085, cx + 0.085, my + 0.085)
        if i % 2 == 0:
            role = "s"
        elif pair and (i // 2) % 2 == 1:
            role = "db"
        else:
            role = "d"
        if role == "d":
            row.rect("met1", cx - 0.16, 0, cx + 0.16, width + 0.8)
        else:
            row.rect("met1", cx - 0.16, 0, cx + 0.16, width)
            yv = y_source if role == "s" else y_drain_b
            row.rect("via1", cx - 0.075, yv - 0.075, cx + 0.075, yv + 0.075)

    # straps
    row.rect("met1", x, width + 0.3, x + span, width + 0.8)
    row.rect("met2", x, y_source - 0.16, x + span, y_source + 0.16)
    if pair:
        row.rect("met2", x, y_drain_b - 0.16, x + span, y_drain_b + 0.16)

    # gates, a near bar for all fingers or only device a
    far_bar = width + 1.05
    for k in range(gates):
        gx = x + SD + k * step
        is_b = pair and (k // 2) % 2 == 1
        if is_b:
            row.rect("poly", gx, -0.13, gx + length, far_bar + 0.45)
        else:
            row.rect("poly", gx, -0.4, gx + length, width + 0.13)
    bars = [(-0.85, gate)]
    if pair:
        bars.append((far_bar, pair[1]))
    for y_bar, _ in bars:
        row.rect("poly", x, y_bar, x + right, y_bar + 0.45)
        row.rect("npc", x, y_bar + 0.04, x + right, y_bar + 0.41)
        ly = y_bar + 0.14
        n = max(1, int((right - 0.3) // 0.5))
        for j in range(n):
            lx = x + right / 2 + (j - (n - 1) / 2) * 0.5
            row.rect("licon", lx - 0.085, ly, lx + 0.085, ly + 0.17)
            row.rect("mcon", lx - 0.085, ly, lx + 0.085, ly + 0.17)
        row.rect("li", x + 0.03, y_bar + 0.06, x + right - 0.03, y_bar + 0.39)
        row.rect("met1", x, y_bar + 0.05, x + span, y_bar + 0.4)

    # pickups, one per terminal
    row.pickup(gate, "met1", x, x + span, -0.625)
    row.pickup(source, "met2", x, x + span, y_source)
    row.pickup(drain, "met1", x, x + span, width + 0.55)
    if pair:
        row.pickup(pair[0], "met2", x, x + span, y_drain_b)
        row.pickup(pair[1], "met1", x, x + span, far_bar + 0.225)
        far = far_bar + 0.45
    else:
        far = width + 0.8
    return x + span, far


def resistor(row, x, nets, params):
    """res_high_po, body along y between two contact heads."""
    top, bottom, _ = nets
    width, length = um(params["W"]), um(params["L"])
    head = 2.2
    total = 2 * head + length
    span = 2 * GRID + 1.2
    px = x + span / 2 - width / 2
    y0 = 0.8
    row.rect("poly", px, y0, px + width, y0 + total)
    row.rect("polyres", px, y0 + head, px + width, y0 + head + length)
    grow = max(0.2, (1.27 - width) / 2 + 0.01)
    row.rect("rpm", px - grow, y0 - 0.2, px + width + grow, y0 + total + 0.2)
    row.rect("psdm", px - grow, y0 - 0.2, px + width + grow, y0 + total + 0.2)
    row.rect("npc", px - 0.1, y0 - 0.1, px + width + 0.1, y0 + total + 0.1)

    # heads take 0.19 x 2.0 um contact slots, as the kit's resistors do
    slots = max(1, int((width - 0.35) // 0.5) + 1)
    y_far = y0 + total + 0.3
    for y_head in (y0 + 0.1, y0 + total - 2.1):
        for j in range(slots):
            cx = px + width / 2 + (j - (slots - 1) / 2) * 0.5
            row.rect("licon", cx - 0.095, y_head, cx + 0.095, y_head + 2.0)
            for k in range(5):
                my = y_head + 0.15 + k * 0.36
                row.rect("mcon", cx - 0.085, my, cx + 0.085, my + 0.17)
        row.rect("li", px, y_head - 0.08, px + width, y_head + 2.08)

    # heads strapped out on met1, one pickup each
    row.rect("met1", px, -0.8, px + width, y0 + 2.1)
    row.rect("met1", x, -0.8, x + span, -0.45)
    row.rect("met1", px, y0 + total - 2.1, px + width, y_far + 0.35)
    row.rect("met1", x, y_far, x + span, y_far + 0.35)
    row.pickup(bottom, "met1", x, x + span, -0.625)
    row.pickup(top, "met1", x, x + span, y_far + 0.175)
    row.far = max(row.far, y_far + 0.35)
    return x + span, y_far + 0.35


def mim(row, x, y, size, top_net, bottom_net, plate_pickup=True):
    """One cap_mim_m3_1 with its top plate on met4. Returns the capm box in local coordinates."""
    row.rect("capm", x, y, x + size, y + size)
    row.rect("met3", x - 0.14, y - 0.14, x + size + 0.14, y + size + 0.14)
    row.cuts("via3", x + 0.3, y + 0.3, x + size - 0.3, y + size - 0.3, 0.2, 0.6, 0.1)
    row.rect("met4", x + 0.3, y + 0.3, x + size - 0.3, y + size - 0.3)
    return x, y, x + size, y + size


def big_cap(row, x, nets, params):
    """Compensation capacitor of an amplifier, with both plates picked up on the near side."""
    top, bottom = nets
    size = um(params["W"])
    y = 2.2
    mim(row, x + 0.14, y, size, top, bottom)
    # top plate: met4 tab past the plate to a met3 landing 1.6 um away (capm.2b_a)
    tab = x + 0.14 + 0.3
    row.rect("met4", tab, -0.2, tab + 2 * GRID + 0.4, y + 1.0)
    land = row.pickup(top, "met3", tab, tab + 2 * GRID + 0.4, 0.2)
    row.rect("via3", land - 0.1, 0.1, land + 0.1, 0.3)
    row.rect("met3", land - 0.2, -0.1, land + 0.2, 0.4)
    row.rect("met4", land - 0.2, -0.2, land + 0.2, 0.4)
    # bottom plate: met3 straight down from the plate edge
    x_plate = tab + 2 * GRID + 1.6
    col = row.pickup(bottom, "met3", x_plate, x + 0.14 + size, 0.2)
    row.rect("met3", col - 0.2, 0.2, col + 0.2, y - 0.1)
    return x + size + 0.28, y + size + 0.14


def tap_strip(row, x0, x1, y, net, pmos):
    row.rect("tap", x0, y, x1, y + 0.5)
    row.rect("nsdm" if pmos else "psdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.625)
    n = int((x1 - x0 - 0.3) // 0.5)
    for j in range(n):
        cx = (x0 + x1) / 2 + (j - (n - 1) / 2) * 0.5
        row.rect("licon", cx - 0.085, y + 0.165, cx + 0.085, y + 0.335)
        row.rect("mcon", cx - 0.085, y + 0.165, cx + 0.085, y + 0.335)
    row.rect("li", x0, y + 0.085, x1, y + 0.415)
    row.rect("met1", x0, y + 0.05, x1, y + 0.45)
    row.pickup(net, "met1", x0, x1, y + 0.25)


def place_group(row, x, devices, names, pmos):
    """Devices of one well type side by side, with their body tap along the far edge."""
    start, far = x, 0.0
    # A switch and its replica keep one grid phase, so that their pickups fall alike. They stand one
    # more column apart because the left one's straps couple to the right one's source.
    aligned = any(devices[name][2].get("replica") for name in names)
    for name in names:
        model, nets, params = devices[name]
        if aligned and x > start:
            x = start + math.ceil((x - start) / GRID - 1e-6) * GRID + GRID
        if isinstance(nets, tuple):
            end, top = mos(row, x, model, nets[0], params, pair=nets[1])
        else:
            end, top = mos(row, x, model, nets, params)
        x, far = end + GAP, max(far, top)
    if len(names) == 1:
        # a lone device has no column left for its tap's pickup
        x += 2 * GRID
    y_tap = far + 0.6
    row.far = max(row.far, y_tap + 0.5)
    row.items.append((start, x - GAP, y_tap + 0.5))
    tap_strip(row, start, x - GAP, y_tap, "vdd" if pmos else "vss", pmos)
    if pmos:
        row.rect("nwell", start - 0.6, -0.4, x - GAP + 0.6, y_tap + 0.8)
    return x + 1.0


# capacitor array

# active units, row 0 farthest from the channel: (top plate, bottom plate)
ARRAY = [
    [("vgp", "bp1"), ("vgn", "bn4"), ("vgn", "bn2"), ("vgp", "bp3")],
    [("vgp", "fbp"), ("vgn", "fbn"), ("vgn", "fbp"), ("vgp", "fbp")],
    [("vgn", "fbn"), ("vgp", "fbn"), ("vgp", "fbp"), ("vgn", "fbn")],
    [("vgn", "bn3"), ("vgp", "bp2"), ("vgp", "bp4"), ("vgn", "bn1")],
]


def cap_array(row, x):
    """4 by 4 units in a ring of dummies. p and n units are point symmetric about the centre."""
    x0 = x + 2.6 + 2.14
    y_base = 2.0 + 2.0 + 0.14
    rows = cols = 6

    def capm_box(r, c):
        cx = x0 + c * PITCH_X
        cy = y_base + (rows - 1 - r) * PITCH_Y
        return cx, cy, cx + UNIT, cy + UNIT

    lanes = {}
    for r in range(rows):
        for c in range(cols):
            bx0, by0, bx1, by1 = mim(row, *capm_box(r, c)[:2], UNIT, None, None)
            active = 1 <= r <= 4 and 1 <= c <= 4
            if not active:
                # dummy: top plate shorted to its own bottom plate through an outward extension
                if c == 0 or c == 5:
                    sx = -1 if c == 0 else 1
                    edge = bx0 if c == 0 else bx1
                    row.rect("met3", edge, by0 - 0.14, edge + sx * 2.14, by1 + 0.14)
                    vx = edge + sx * 1.2
                    row.rect("via3", vx - 0.1, by0 + 1, vx + 0.1, by0 + 1.2)
                    row.rect("met4", bx0 + 0.3 if c == 5 else vx - 0.165, by0 + 0.3,
                             vx + 0.165 if c == 5 else bx0 + 0.3, by1 - 0.3)
                else:
                    sy = 1 if r == 0 else -1
                    edge = by1 if r == 0 else by0
                    row.rect("met3", bx0 - 0.14, edge, bx1 + 0.14, edge + sy * 2.14)
                    vy = edge + sy * 1.2
                    row.rect("via3", bx0 + 1, vy - 0.1, bx0 + 1.2, vy + 0.1)
                    row.rect("met4", bx0 + 0.3, by0 + 0.3 if r == 0 else vy - 0.165,
                             bx1 - 0.3, vy + 0.165 if r == 0 else by1 - 0.3)
                continue
            top, bottom = ARRAY[r - 1][c - 1]
            lanes.setdefault((c, bottom), []).append((r, bx0, by0, by1))
            row.rect("met3", bx0 - 0.14, by0 - 0.5, bx1 + 0.14, by0)
            # top plate to its line: vgp up, vgn down
            gap = PITCH_Y - UNIT
            if top == "vgp":
                row.rect("met4", bx0 + 0.3, by1 - 0.3, bx1 - 0.3, by1 + 2.1)
            else:
                row.rect("met4", bx0 + 0.3, by0 - gap + 3.6, bx1 - 0.3, by0 + 0.3)

    # dummy ring joined on met3 and tied to vss
    for r in range(rows):
        for c in range(cols):
            if 1 <= r <= 4 and 1 <= c <= 4:
                continue
            bx0, by0, bx1, by1 = capm_box(r, c)
            if c + 1 < cols and (r in (0, rows - 1)):
                row.rect("met3", bx1, by0 + 3, bx1 + PITCH_X - UNIT, by0 + 5)
            if r + 1 < rows and c in (0, cols - 1):
                row.rect("met3", bx0 + 3, by0 - (PITCH_Y - UNIT), bx0 + 5, by0)
    bx0, by0, _, _ = capm_box(rows - 1, 0)
    col = row.pickup("vss", "met3", bx0, bx0 + UNIT, by0 - 2.14)
    row.rect("met3", col - 0.2, by0 - 2.14, col + 0.2, by0)

    # vg lines between rows, vgp to a spine on the left and vgn to one on the right
    x_left = x
    x_right = capm_box(0, cols - 1)[2] + 2.14 + 0.5
    lines = {"vgp": [], "vgn": []}
    for r in range(rows - 1):
        a = capm_box(r + 1, 0)[3]
        if 1 <= r + 1 <= 4 and any(t == "vgp" for t, _ in ARRAY[r]):
            xs = [capm_box(r + 1, c + 1)[2] for c in range(4) if ARRAY[r][c][0] == "vgp"]
            row.rect("met4", x_left, a + 1.6, max(xs) - 0.3, a + 2.1)
            lines["vgp"].append(a + 1.85)
        if 1 <= r <= 4 and any(t == "vgn" for t, _ in ARRAY[r - 1]):
            xs = [capm_box(r, c + 1)[0] for c in range(4) if ARRAY[r - 1][c][0] == "vgn"]
            row.rect("met4", min(xs) + 0.3, a + 3.6, x_right + 0.7, a + 4.1)
            lines["vgn"].append(a + 3.85)
    row.rect("met4", x_left, 0.0, x_left + 0.7, max(lines["vgp"]) + 0.25)
    row.rect("met4", x_right, 0.0, x_right + 0.7, max(lines["vgn"]) + 0.25)
    row.spines = {"vgp": x_left + 0.35, "vgn": x_right + 0.35}

    # bottom plates on met2 lanes under each column
    for (c, net), units in sorted(lanes.items()):
        bx0 = capm_box(1, c)[0]
        lane = row.pickup(net, "met2", bx0 + 0.5, bx0 + UNIT - 0.5, 0.3)
        top_y = max(by0 for _, _, by0, _ in units) + 0.1
        row.rect("met2", lane - 0.2, 0.1, lane + 0.2, top_y)
        for _, _, by0, by1 in units:
            row.rect("via2", lane - 0.1, by0 - 0.4, lane + 0.1, by0 - 0.2)
    return x_right + 0.7 + 3.0, capm_box(0, 0)[3] + 2.14


# channel

def route(canvas, rows, y_top, labels, quiet, switching):
    """One met2 track per net in the channel, met3 verticals from every pickup to its track.

    The quiet nets take the tracks nearest the upper row, with vdd's track below them, and the
    switching lines those nearest the lower row, with vss's track above them, so that neither
    group runs beside the other nets."""
    nets = {}
    for row in rows:
        for net, x, y in row.pickups:
            nets.setdefault(net, []).append((x, y))
    spans = {net: [min(x for x, _ in p) - 0.5, max(x for x, _ in p) + 0.5] for net, p in nets.items()}
    track_of = {}

    def pack(names, first):
        ends = []
        for x0, x1, net in sorted((spans[n][0], spans[n][1], n) for n in names):
            for t, end in enumerate(ends):
                if end + 1.0 < x0:
                    ends[t] = x1
                    break
            else:
                t = len(ends)
                ends.append(x1)
            track_of[net] = first + t
        return first + len(ends)

    def shield(net, group, track):
        spans[net][0] = min(spans[net][0], min(spans[n][0] for n in group) - 1.0)
        spans[net][1] = max(spans[net][1], max(spans[n][1] for n in group) + 1.0)
        track_of[net] = track
        return track + 1

    calm = [n for n in nets if n in quiet]
    busy = [n for n in nets if n in switching]
    count = shield("vdd", calm, pack(calm, 0))
    count = pack([n for n in nets if n not in track_of and n not in busy and n != "vss"], count)
    count = pack(busy, shield("vss", busy, count))

    for net, (x0, x1) in spans.items():
        y = y_top - (track_of[net] + 0.5) * TRACK
        canvas.rect("met2", x0, y - 0.2, x1, y + 0.2)
        if net in labels:
            canvas.label("met2", x0 + 0.2, y, net)
        for x, yp in nets[net]:
            canvas.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            canvas.rect("met3", x - 0.2, min(y, yp) - 0.2, x + 0.2, max(y, yp) + 0.2)
    return count * TRACK


def kind_of(model):
    return "p" if "pfet" in model else "n" if "nfet" in model else "r" if "res" in model else "c"


def draw_items(row, x, devices, names):
    """Devices left to right, consecutive MOS of one type sharing a well and a tap strip."""
    names = list(names)
    i = 0
    while i < len(names):
        kind = kind_of(devices[names[i]][0])
        if kind in "pn":
            group = []
            while i < len(names) and kind_of(devices[names[i]][0]) == kind:
                group.append(names[i])
                i += 1
            x = place_group(row, x, devices, group, kind == "p")
            continue
        model, nets, params = devices[names[i]]
        draw = resistor if kind == "r" else big_cap
        end, far = draw(row, x + 1.0, nets, params)
        row.items.append((x + 1.0, end, far))
        x = end + GAP + 1.0
        i += 1
    return x


def width_of(devices, names):
    scratch = db.Layout()
    row = Row(Canvas(scratch, scratch.create_cell("scratch")), 0.0, flip=False)
    return draw_items(row, 0.0, devices, names)


# amplifier placement, each row listed from the amplifier's outer end toward the array
OUTER = ["XCR", "XCC", "XRZ", "XMCR"]
SECOND = ["XM10"]
BIAS_N = ["XM5", "XM6", "XMRN", "XMNB", "XMNBOFF", "XMINVN"]
BIAS_R = ["XRR"]
BIAS_P = ["XMINVP", "XMHDR", "XMPOFF", "XMRC", "XMRP", "XMNS", "XMRS", "XMPB", "XMT", "XM1"]
LOWER = ["XMPARK", "XM9", "XMO1OFF", "XM7", "XM8", "XM3", "XM4"]
SWITCH_ORDER = ["XMI{s}1", "XMI{s}2", "XMI{s}3", "XMI{s}4", "XM{s}1R", "XM{s}1S", "XM{s}2R",
                "XM{s}2S", "XM{s}3R", "XM{s}4R"]


def reached(ota, start, stop, known):
    """Devices outside the lists joined to the start nets through nets other than the stop nets."""
    nets, found, grown = set(start) - stop, [], True
    while grown:
        grown = False
        for name, (_, dnets, _) in ota.items():
            if name not in known and name not in found and set(dnets) & nets:
                found.append(name)
                nets |= set(dnets) - stop
                grown = True
    return found, nets


def side_devices(flat, inst, side, core_nets):
    """One amplifier's devices and its rows, with the input pair merged into one entry."""
    ota = {k.split(".", 1)[1]: v for k, v in flat.items() if k.startswith(inst + ".")}
    for name in ("XM1", "XM2", "XMT", "XM9", "XM10", "XMINVP", "XMRDYP"):
        if name not in ota:
            sys.exit(f"core.py: the amplifier has no {name}, which its placement starts from")
    ports = dict(zip(read_subckt(ROOT / "circuit/ota.spice", "ota")[0], core_nets))

    # the pair's device on the virtual ground takes the far gate bar, next to the met4 rail
    first, second = ota["XM1"], ota["XM2"]
    if first[1][2] != second[1][2] or first[2] != second[2]:
        sys.exit("core.py: XM1 and XM2 no longer share source and size")
    if first[1][1] in RAIL_NETS:
        first, second = second, first
    devices = dict(ota)
    devices["XM1"] = (first[0], (first[1], (second[1][0], second[1][1])), first[2])
    del devices["XM2"]

    # new devices on XM10's gate line go beside XM10, those on the compensation's own nets beside it
    known = set(OUTER + SECOND + BIAS_N + BIAS_R + BIAS_P + LOWER + ["XM2"])
    out, o1 = ota["XM9"][1][0], ota["XM9"][1][1]
    # ready and its complement switch XRPB's bypass once, at the end of the wake-up, so they are
    # routed with the static lines, off the tracks of the switching ones
    late = {ports["ready"], ota["XMRDYP"][1][0]}
    supplies = {ports["vdd"], ports["vss"], ports["en"], ota["XMT"][1][2], ota["XMINVP"][1][0]} | late
    tail = {ports["ibias"], ota["XMT"][1][1]}
    line, line_nets = reached(ota, {ota["XM10"][1][1]}, supplies | tail | {out}, known)
    compensation = {n for name in OUTER if name in ota for n in ota[name][1]}
    comp, _ = reached(ota, compensation, supplies | tail | {out, o1, ports["ph1c"]}, known | set(line))
    extra = [n for n in sorted(devices) if n not in known and n not in line and n not in comp]

    def of(kind, names):
        return [n for n in names if n in devices and kind_of(devices[n][0]) == kind]

    top = (of("c", OUTER + comp + extra) + of("r", OUTER + comp) + of("n", OUTER + comp)
           + of("p", SECOND + line) + of("r", line) + of("n", line + BIAS_N + extra)
           + of("r", BIAS_R + extra) + of("p", extra + BIAS_P))
    bottom = of("n", LOWER) + of("p", LOWER)
    quiet = tail | line_nets | {ota["XM10"][1][1]}

    # The bypass's inverter shares no signal or bias net with the amplifier, so it stands at the
    # row's outer end, where it moves no other device.
    inverter = [n for n in sorted(ota) if set(ota[n][1]) & late and not set(ota[n][1]) & line_nets]
    top = [n for n in top if n not in inverter]

    switches = {}
    for pattern in ["XMR{s}"] + SWITCH_ORDER:
        key = "XNET." + pattern.format(s=side)
        switches[key] = flat[key]
    return switches, devices, top, bottom, quiet, of("p", inverter) + of("n", inverter)


def replica(switch, drain):
    """The wiring of a switch with another drain net and its gate on the body's net."""
    model, nets, params = switch
    _, _, source, body = nets
    return model, [drain, body, source, body], dict(params, replica=True)


def build(channel):
    """Amplifier p, the array and amplifier n in a row above the channel, and the switches and the
    rest of both amplifiers in a row below it, the given channel height apart."""
    core_ports, flat = core_devices()
    _, core = read_subckt(ROOT / "circuit/core.spice", "core")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    canvas = Canvas(layout, top)
    row_t = Row(canvas, 2.0, flip=False)
    row_b = Row(canvas, -channel - 2.0, flip=True)

    sides = {}
    for inst, side in (("XAP", "P"), ("XAN", "N")):
        sides[side] = side_devices(flat, inst, side, core[inst][1])
    sw_p, ota_p, top_p, bottom_p, quiet_p, outer_p = sides["P"]
    sw_n, ota_n, top_n, bottom_n, quiet_n, outer_n = sides["N"]
    reset_p, reset_n = "XNET.XMRP", "XNET.XMRN"
    lower_p = [k for k in sw_p if k != reset_p]
    lower_n = [k for k in reversed(list(sw_n)) if k != reset_n]

    # Each reset switch's own wiring couples its feedback net to its virtual ground by about 2 fF,
    # which adds to Ccm1 alone. A copy of that wiring without diffusion, from the other feedback net
    # to the same virtual ground, adds as much to Ccm2, so Ccm1 - Ccm2 keeps its two units.
    replica_p, replica_n = reset_p + ".replica", reset_n + ".replica"
    sw_p[replica_p] = replica(sw_p[reset_p], sw_n[reset_n][1][0])
    sw_n[replica_n] = replica(sw_n[reset_n], sw_p[reset_p][1][0])

    # upper row: amplifier p, its reset switch and replica, the array, the n replica and reset switch, amplifier n
    draw_items(row_t, -width_of(ota_p, outer_p), ota_p, outer_p)
    x_top = draw_items(row_t, 0.0, ota_p, top_p)
    x_top = draw_items(row_t, x_top, sw_p, [reset_p, replica_p])
    x_array = x_top
    x_top, _ = cap_array(row_t, x_array)
    row_t.reverse = True
    x_top = draw_items(row_t, x_top, sw_n, [replica_n, reset_n])
    x_outer = draw_items(row_t, x_top, ota_n, list(reversed(top_n)))
    draw_items(row_t, x_outer, ota_n, outer_n)

    # lower row: the rest of amplifier p, both sides' switches under the array, the rest of amplifier n
    x_bottom = draw_items(row_b, 0.0, ota_p, bottom_p)
    switch_width = width_of(sw_p, lower_p) + width_of(sw_n, lower_n)
    x_bottom = max(x_bottom, (x_array + x_top) / 2 - switch_width / 2)
    x_bottom = draw_items(row_b, x_bottom, sw_p, lower_p)
    row_b.reverse = True
    x_bottom = draw_items(row_b, x_bottom, sw_n, lower_n)
    x_bottom = max(x_bottom, x_top + 1.0 - (width_of(ota_n, list(reversed(bottom_n)))
                                            - width_of(ota_n, list(reversed(top_n)))))
    draw_items(row_b, x_bottom, ota_n, list(reversed(bottom_n)))

    # the array is drawn from its own table, which must hold exactly the network's units
    units = {k: v for k, v in flat.items() if k.startswith("XNET.XC")}
    wanted = sorted(tuple(nets) for _, nets, _ in units.values())
    if wanted != sorted(unit for line in ARRAY for unit in line):
        sys.exit("core.py: the array table no longer matches circuit/sc_network.spice")
    if any(um(params["W"]) != UNIT or um(params["L"]) != UNIT for _, _, params in units.values()):
        sys.exit("core.py: MIM unit size changed")

    drawn = set(sw_p) | set(sw_n) | set(units) | {"XAP.XM2", "XAN.XM2"}
    drawn |= {f"XAP.{n}" for n in top_p + bottom_p + outer_p} | {f"XAN.{n}" for n in top_n + bottom_n + outer_n}
    missing = sorted(set(flat) - drawn)
    if missing:
        sys.exit("core.py: not placed: " + " ".join(missing))
    switching = set(SWITCHING)
    if not switching <= set(core_ports):
        sys.exit("core.py: core has lost one of its phase or decision lines")
    height = route(canvas, (row_t, row_b), 0.0, core_ports, quiet_p | quiet_n, switching)
    rails(row_t)
    return layout, height


def rails(row):
    """Each virtual ground's met4 rail, just above its input pair and reset switch, to its array spine."""
    for net in RAIL_NETS:
        drops = [(x, y) for n, x, y in row.rail_drops if n == net]
        if not drops:
            sys.exit(f"core.py: nothing on {net} reached its rail")
        xs = [x for x, _ in drops] + [row.spines[net]]
        x0, x1 = min(xs), max(xs)
        y_rail = max(far for a, b, far in row.items if b > x0 and a < x1 and far < 30.0) + 1.0
        for x, y in drops:
            row.rect("met4", x - 0.15, y, x + 0.15, y_rail)
        row.rect("met4", x0 - 0.3, y_rail - 0.3, x1 + 0.3, y_rail + 0.3)
        row.canvas.label("met4", (x0 + x1) / 2, row.gy(y_rail), net)


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/gds/core.gds")
    channel = 60.0
    layout, height = build(channel)
    if height != channel:
        layout, height = build(height)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = layout.top_cell().dbbox()
    print(f"core: {box.width():.1f} x {box.height():.1f} um, channel {height:.0f} tracks -> {out}")


if __name__ == "__main__":
    main()
