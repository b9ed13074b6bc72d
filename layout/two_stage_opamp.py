# Layout of the plain two-stage op-amp and its LEF abstract. Devices stand in rows of finger arrays, one kit PCell
# each. The floor plan below names the devices of each array and their pattern, and the netlist alone gives their
# sizes, nets and finger counts, so a resized schematic is redrawn without edits here.
# Every source, drain and gate rises by Via1 to a Metal2 stub that ends on a Metal3 track in the channel next to its
# row, and one Metal4 wire joins a net's tracks in different channels.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist as schematic  # noqa: E402

CELL = "two_stage_opamp"
LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
PIN, LABEL = 2, 25

# dimensions in um
VIA = 0.19
CONTACT = 0.16
TOP_VIA = 0.42
STUB = 0.22
TRACK = 0.30
TRACK_PITCH = 0.62
TRACK_SPACE = TRACK_PITCH - TRACK
SUPPLY = 1.0
SUPPLIES = ("VDD", "VSS")
VERTICAL = 0.30
VERTICAL_PITCH = 0.80
ENDCAP = 0.145
GATE_GAP = 0.40
GATE_BAR = 0.30
GATE_ZONE = GATE_GAP + GATE_BAR
CLEARANCE = 0.35
CHANNEL_MARGIN = 0.35
ITEM_GAP = 1.0
TAP = 1.0
TAP_GAP = 0.4
MIM_SPACE = 0.6
PLATE_MARGIN = 0.6

# Rows from the bottom up. An array lists its devices in order, each with as many fingers as its ng. A centroid
# array interleaves two devices as [A, B, B, A] repeated, each letter standing for unit fingers. A finger that
# cannot share a strip with the one before it starts a new diffusion. "dummy" adds a dummy array of the
# neighbour's finger size on the row's rail. Strips on the rail are strapped on Metal1 to the tie bar on the side
# given by straps, and other nets go to the channel on their side (up, down, or the row's default side).
ROWS = [
    {"name": "nmos", "kind": "nmos", "rail": "VSS", "straps": "down", "side": "up", "items": [
        {"dummy": True},
        {"centroid": ["MN3", "MN4"], "unit": 1, "first": "N3"},
        {"dummy": True},
        {"devices": ["MN17", "MN9"], "first": "VBN"},
        {"devices": ["MN12", "MB1", "MB2"], "first": "VCP"},
        {"devices": ["MN7"], "first": "VSS"},
    ]},
    {"name": "pmos_bias", "kind": "pmos", "rail": "VDD", "straps": "down", "side": "down", "up": ["TAIL", "NZ"], "items": [
        {"devices": ["MP16", "MB3", "MP5", "MP8"], "first": "VBN"},
        {"devices": ["MP15"]},
        {"devices": ["MP6"], "first": "VDD"},
        {"devices": ["MP10"]},
        {"devices": ["MP11"]},
        {"devices": ["MPC"]},
        {"well": "nmos", "resistor": "RZ", "nets": {"NZ": "up", "OUT": "down"}, "right": True},
        {"well": "nmos", "devices": ["MN13"]},
        {"well": "nmos", "devices": ["MN14"]},
        {"well": "nmos", "devices": ["MNC"]},
    ]},
    {"name": "pmos_pair", "kind": "pmos", "rail": "VDD", "straps": "up", "side": "down", "up": ["INN"], "gates": {"INP": "bottom"},
     "items": [
        {"dummy": True},
        {"centroid": ["MP1", "MP2"], "unit": 2, "first": "TAIL"},
        {"dummy": True},
    ]},
]
# the high-impedance node and the output get no neighbouring tracks where an order allows
APART = ("N1", "OUT")
# port: block side, LEF direction and use
PORTS = {"INN": ("left", "INPUT", "SIGNAL"), "INP": ("left", "INPUT", "SIGNAL"), "IBIAS": ("left", "INPUT", "SIGNAL"),
         "OUT": ("right", "OUTPUT", "SIGNAL"), "VDD": ("left", "INOUT", "POWER"), "VSS": ("left", "INOUT", "GROUND")}


class LayoutError(Exception):
    pass


def nm(value):
    """um to dbu, on the 5 nm grid."""
    return int(round(value * 200)) * 5


def microns(value):
    return f"{value:g}u"


class Canvas:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def layer(self, name, purpose=0):
        number = LAYERS[name][0]
        return self.layout.layer(number, purpose)

    def rect(self, name, left, bottom, right, top, purpose=0):
        box = pya.Box(nm(min(left, right)), nm(min(bottom, top)), nm(max(left, right)), nm(max(bottom, top)))
        self.top.shapes(self.layer(name, purpose)).insert(box)
        return box

    def square(self, name, x, y, size):
        return self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, parameters):
        cell = self.layout.create_cell(name, LIBRARY, parameters)
        if cell is None:
            raise LayoutError(f"the PCell {name} of {LIBRARY} is not found: is KLAYOUT_PATH the kit's klayout folder?")
        return cell

    def place(self, cell, x, y, rotation=0):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, False, nm(x), nm(y))))

    def shapes_of(self, cell, name):
        """Merged boxes of a layer of a cell, in um, left to right."""
        region = pya.Region(cell.begin_shapes_rec(self.index[name])).merged()
        boxes = [polygon.bbox() for polygon in region.each()]
        return sorted(((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for box in boxes))


# Finger arrays

class Array:
    """A row of gate fingers on one diffusion: strips[i] and strips[i + 1] flank finger i."""

    def __init__(self, kind, fingers, gates, strips, width, length, item, rail=None):
        self.kind, self.fingers, self.gates, self.strips = kind, fingers, gates, strips
        self.width, self.length, self.item, self.rail = width, length, item, rail
        self.x = 0.0
        self.cell = None

    def build(self, canvas):
        name = "nmosHV" if self.kind == "nmos" else "pmosHV"
        count = len(self.fingers)
        self.cell = canvas.pcell(name, {"w": microns(round(self.width * count, 6)), "l": microns(self.length), "ng": str(count)})
        self.metal = canvas.shapes_of(self.cell, "Metal1")
        self.poly = canvas.shapes_of(self.cell, "GatPoly")
        activ = canvas.shapes_of(self.cell, "Activ")
        if len(self.metal) != count + 1 or len(self.poly) != count or len(activ) != 1:
            raise LayoutError(f"{name} with {count} fingers of {self.width:g} um gave {len(self.metal)} strips and "
                              f"{len(self.poly)} gates")
        self.span = activ[0][2]
        self.height = activ[0][3]

    def strip_x(self, index):
        left, _, right, _ = self.metal[index]
        return self.x + (left + right) / 2

    def finger_x(self, index):
        left, _, right, _ = self.poly[index]
        return self.x + left, self.x + right


def finger_names(item, devices, path, where):
    """The fingers of an array item by device name, each device with as many as its ng."""
    names = item["centroid"] if "centroid" in item else item["devices"]
    for name in names:
        if name not in devices:
            raise LayoutError(f"{where}: {name} is no device of {path}")
    if "devices" in item:
        return [name for name in names for _ in range(devices[name].fingers)]

    first, second = names
    unit = item["unit"]
    counts = (devices[first].fingers, devices[second].fingers)
    if counts[0] != counts[1] or counts[0] % (2 * unit):
        raise LayoutError(f"{where}: {first} and {second} form a common centroid of {unit}-finger units and need "
                          f"equal ng that is a multiple of {2 * unit}, but {path} gives {first} ng={counts[0]} "
                          f"and {second} ng={counts[1]}")
    pattern = [first] * unit + [second] * (2 * unit) + [first] * unit
    return pattern * (counts[0] // (2 * unit))


def orient(fingers, devices, first, where):
    """The fingers in runs on one diffusion each, with the strip nets of every run. Each finger is turned so that
    it shares a strip with the one before; where neither way does, a new run starts."""
    ends = [(devices[name].nets[0], devices[name].nets[2]) for name in fingers]
    if first and first not in ends[0]:
        raise LayoutError(f"{where}: {fingers[0]} has no drain or source on {first}")

    def walk(start, net):
        strips = [net]
        for drain, source in ends[start:]:
            if net not in (drain, source):
                break
            net = source if net == drain else drain
            strips.append(net)
        return strips

    runs, start = [], 0
    while start < len(fingers):
        nets = sorted(set(ends[start]))
        if start == 0 and first:
            nets.remove(first)
            nets.insert(0, first)
        # the longest run wins, and the given first net on a tie
        strips = max((walk(start, net) for net in nets), key=len)
        runs.append((fingers[start:start + len(strips) - 1], strips))
        start += len(strips) - 1
    return runs


def make_arrays(rows, devices, path):
    placed = {}
    for row in rows:
        built = []
        for position, item in enumerate(row["items"]):
            where = f"row {row['name']}, item {position + 1}"
            if "devices" in item or "centroid" in item:
                names = finger_names(item, devices, path, where)
                kinds = {devices[name].kind for name in names}
                kind = item.get("well", row["kind"])
                if kinds != {kind}:
                    raise LayoutError(f"{where}: {' '.join(sorted(set(names)))} are not all {kind} transistors")
                widths = {round(devices[name].width / devices[name].fingers, 6) for name in names}
                lengths = {devices[name].length for name in names}
                if len(widths) != 1 or len(lengths) != 1:
                    raise LayoutError(f"{where}: {' '.join(sorted(set(names)))} differ in finger width or length")
                width, length = widths.pop(), lengths.pop()
                for name in names:
                    placed[name] = placed.get(name, 0) + 1
                for run, strips in orient(names, devices, item.get("first"), where):
                    gates = [devices[name].nets[1] for name in run]
                    built.append(Array(kind, run, gates, strips, width, length, item))
            elif "resistor" in item:
                name = item["resistor"]
                if name not in devices or devices[name].kind != "resistor":
                    raise LayoutError(f"{where}: {name} is no resistor of {path}")
                placed[name] = 1
                built.append(Resistor(devices[name], item))
            elif "dummy" in item:
                built.append(item)
            else:
                raise LayoutError(f"{where}: an item needs devices, centroid, resistor or dummy")
        # dummies copy the finger size of their neighbour
        for position, item in enumerate(built):
            if isinstance(item, dict):
                neighbours = [other for other in built[position + 1:] + built[:position][::-1] if isinstance(other, Array)]
                if not neighbours:
                    raise LayoutError(f"row {row['name']}: a dummy needs a finger array in its row")
                model = neighbours[0]
                rail = row["rail"]
                built[position] = Array(model.kind, ["dummy"], [rail], [rail, rail], model.width, model.length, {}, rail)
        row["built"] = built
    for name, device in devices.items():
        if device.kind in ("nmos", "pmos"):
            if device.multiplier != 1:
                raise LayoutError(f"{path}:{device.line}: {name} has m={device.multiplier}; give it as fingers")
            if name not in placed:
                raise LayoutError(f"{name} of {path} is placed in no row")
            if placed[name] != device.fingers:
                raise LayoutError(f"{name} has ng={device.fingers} in {path} and {placed[name]} fingers in the rows")
        elif device.kind == "resistor" and name not in placed:
            raise LayoutError(f"{name} of {path} is placed in no row")


class Resistor:
    """An rppd lying along x; its ends are pins."""

    def __init__(self, device, item):
        self.device, self.item, self.sides = device, item, item["nets"]
        self.x = 0.0

    def build(self, canvas):
        device = self.device
        if device.multiplier != 1:
            raise LayoutError(f"{device.name} has m={device.multiplier}")
        self.cell = canvas.pcell("rppd", {"w": microns(device.width), "l": microns(device.length), "b": str(device.bends)})
        box = self.cell.bbox()
        # R90 turns (x, y) into (-y, x)
        self.left, self.right = -box.top / 1000, -box.bottom / 1000
        self.low, self.high = box.left / 1000, box.right / 1000
        self.span = self.right - self.left
        heads = canvas.shapes_of(self.cell, "Metal1")
        if len(heads) != 2:
            raise LayoutError(f"rppd {device.name} has {len(heads)} Metal1 heads")
        # head below the body is the first terminal
        heads = sorted(heads, key=lambda head: head[1])
        self.heads = [(-(head[1] + head[3]) / 2, (head[0] + head[2]) / 2) for head in heads]
        self.height = self.high - self.low


# Rows

def place_row(row, canvas):
    x = 0.0
    previous = None
    for item in row["built"]:
        item.build(canvas)
        gap = ITEM_GAP
        if previous is not None and (isinstance(item, Resistor) or isinstance(previous, Resistor)
                                     or item.item.get("well") != previous.item.get("well")):
            gap = 3.0
        if previous is not None:
            x += gap
        item.x = x
        x += item.span
        previous = item
    row["width"] = x


def push_right(rows):
    """Items from the one marked right on end at the widest row's end, near the ring."""
    inner = max(row["width"] for row in rows)
    for row in rows:
        marked = [index for index, item in enumerate(row["built"]) if item.item.get("right")]
        if marked:
            shift = inner - row["width"]
            for item in row["built"][marked[0]:]:
                item.x += shift
            row["width"] = inner
    return inner


def sides_of(row, net):
    if net in row.get("up", []):
        return "up"
    if net in row.get("down", []):
        return "down"
    return row["side"]


def row_pins(row):
    """Pins of a row: (x, height above the row's base, net, side, kind), kind being strip, gate or head."""
    pins, straps, bars = [], [], []
    for item in row["built"]:
        if isinstance(item, Resistor):
            for (x, y), net in zip(item.heads, item.device.nets[:2]):
                side = item.sides.get(net)
                if side not in ("up", "down"):
                    raise LayoutError(f"{item.device.name}: give the side of its end on {net}")
                pins.append((item.x - item.left + x, y - item.low, net, side, "head"))
            continue
        rail = row["rail"]
        for index, net in enumerate(item.strips):
            x = item.strip_x(index)
            if net == rail:
                straps.append((x, item, row["straps"]))
                continue
            side = sides_of(row, net)
            y = item.height - 0.25 if side == "up" else 0.25
            pins.append((x, y, net, side, "strip"))
        for net in dict.fromkeys(item.gates):
            # a dummy's gate bar lies across its straps
            if item.rail:
                side = "bottom" if row["straps"] == "down" else "top"
            else:
                side = row.get("gates", {}).get(net, "top")
            indexes = [i for i, gate in enumerate(item.gates) if gate == net]
            bars.append((item, net, side, indexes))
            if net == rail:
                continue
            middle = (item.strip_x(0) + item.strip_x(len(item.strips) - 1)) / 2
            centre = min((sum(item.finger_x(i)) / 2 for i in indexes), key=lambda x: abs(x - middle))
            y = item.height + GATE_GAP + GATE_BAR / 2 if side == "top" else -GATE_GAP - GATE_BAR / 2
            pins.append((centre, y, net, "up" if side == "top" else "down", "gate"))
    return pins, straps, bars


def main():
    values = globals()
    for key in ("netlist", "gds", "lef"):
        if key not in values:
            raise LayoutError(f"give -rd {key}=PATH")
    circuit = schematic.read(values["netlist"], CELL)
    build(circuit, values["gds"], values["lef"])


def build(circuit, gds_path, lef_path):
    canvas = Canvas()
    devices = circuit.devices
    make_arrays(ROWS, devices, circuit.path)
    for row in ROWS:
        place_row(row, canvas)
    inner = push_right(ROWS)
    capacitors = [device for device in devices.values() if device.kind == "capacitor"]
    if not capacitors:
        raise LayoutError(f"{circuit.path} has no cap_cmim unit for the compensation capacitor")
    if set(circuit.ports) != set(PORTS):
        raise LayoutError(f"the ports of {circuit.path} are {' '.join(circuit.ports)}, the layout's {' '.join(PORTS)}")
    sizes = {(device.width, device.length, device.nets) for device in capacitors}
    if len(sizes) != 1:
        raise LayoutError("the capacitor units differ in size or nets")
    floor = Floor(canvas, circuit, inner, capacitors)
    floor.draw()
    write(canvas, floor, gds_path, lef_path)


class Floor:
    """Vertical stacking, channels, tracks and everything drawn outside the arrays."""

    def __init__(self, canvas, circuit, inner, capacitors):
        self.canvas, self.circuit = canvas, circuit
        self.devices = circuit.devices
        self.ring_left = 0.0
        self.column_left = TAP + 1.2
        self.rows_left = self.column_left + TAP + 1.4
        self.inner = inner
        self.capacitor = capacitors[0]
        self.units = count = len(capacitors)
        self.cap_width = count * self.capacitor.width + (count - 1) * MIM_SPACE + 2 * PLATE_MARGIN
        # the bottom plate may lie over the ring
        self.width = max(self.rows_left + inner + 1.4 + TAP + 1.2, self.cap_width + 0.4)
        self.plate_left = (self.width - self.cap_width) / 2
        self.plate_right = self.plate_left + self.cap_width

    # pins and channels

    def collect(self):
        for row in ROWS:
            row["pins"], row["straps"], row["bars"] = row_pins(row)
        # channel k lies above row k
        self.channels = [{"tracks": {}, "stubs": {}, "middle": []} for _ in ROWS]
        for k, row in enumerate(ROWS):
            for x, y, net, side, kind in row["pins"]:
                if side == "down" and k == 0:
                    raise LayoutError(f"{net} of row {row['name']} faces the ring")
                channel = self.channels[k] if side == "up" else self.channels[k - 1]
                zone = "lower" if side == "up" else "upper"
                channel["tracks"].setdefault((net, zone), []).append(x + self.rows_left)
                channel["stubs"].setdefault((net, zone), []).append(x + self.rows_left)

    def share(self):
        """A net reached from both sides of a channel gets one track in a middle band, if an order of those
        tracks exists in which no stub from above meets a stub from below; the others keep one track a side."""
        for channel in self.channels:
            stubs = channel["stubs"]
            both = [net for (net, zone) in channel["tracks"] if zone == "lower" and (net, "upper") in channel["tracks"]]

            def clash(low, high):
                return any(abs(a - b) < STUB + 0.25 for a in stubs.get((low, "upper"), [])
                           for b in stubs.get((high, "lower"), []))

            def arrange(placed, rest, apart):
                if not rest:
                    return placed
                for net in rest:
                    beside = placed and apart and {placed[-1], net} == set(APART)
                    if not beside and not any(clash(below, net) for below in placed):
                        found = arrange(placed + [net], [other for other in rest if other != net], apart)
                        if found:
                            return found
                return None

            order = []
            while both and not order:
                order = arrange([], sorted(both), True) or arrange([], sorted(both), False) or []
                if not order:
                    both.remove(max(both, key=lambda net: sum(clash(net, other) + clash(other, net) for other in both)))
            for net in order:
                channel["tracks"][(net, "middle")] = channel["tracks"].pop((net, "lower")) + channel["tracks"].pop((net, "upper"))
            channel["middle"] = order

    def zone(self, k, net, zone):
        return "middle" if net in self.channels[k]["middle"] else zone

    def verticals(self):
        where = {}
        for k, channel in enumerate(self.channels):
            for (net, zone), xs in channel["tracks"].items():
                where.setdefault(net, []).append((k, zone, xs))
        self.vertical = {}
        for net in sorted(where, key=lambda net: -len(where[net])):
            plate = net in self.capacitor.nets
            if len(where[net]) < 2 and not plate:
                continue
            low, high = self.rows_left, self.rows_left + self.inner
            # The capacitor's wires rise into the plate and its bus, which can be narrower than the rows, and
            # they stay 3 um apart for the bottom plate's tab.
            if plate:
                low, high = max(low, self.plate_left + 1.0), min(high, self.plate_right - 1.0)
            apart = [(other, 3.0 if plate and other_net in self.capacitor.nets else VERTICAL_PITCH)
                     for other_net, other in self.vertical.items()]
            xs = sorted(x for _, _, group in where[net] for x in group if x not in self.fixed)
            target = min(max(xs[len(xs) // 2], low), high)
            candidates = sorted((target + step * VERTICAL_PITCH / 2 for step in range(-200, 201)), key=lambda x: abs(x - target))
            for x in candidates:
                if low <= x <= high and all(abs(x - other) >= space for other, space in apart):
                    break
            else:
                raise LayoutError(f"no room for the Metal4 wire of {net}")
            self.vertical[net] = x
            for k, zone, group in where[net]:
                group.append(x)

    def ports(self):
        """Port tracks run to the block's side."""
        self.port_tracks = {}
        for net, (side, _, _) in PORTS.items():
            if net in SUPPLIES:
                continue
            found = [(k, zone) for k, channel in enumerate(self.channels) for (other, zone) in channel["tracks"] if other == net]
            if not found:
                raise LayoutError(f"the port {net} has no track")
            k, zone = found[0]
            edge = ENDCAP if side == "left" else self.width - ENDCAP
            self.channels[k]["tracks"][(net, zone)].append(edge)
            self.port_tracks[net] = (k, zone, edge)
        # supplies: VDD from the ntap column through the channel under the pair, VSS from the ring through the first
        self.channels[1]["tracks"].setdefault(("VDD", "lower"), []).extend([ENDCAP, self.column_left + TAP / 2])
        self.channels[0]["tracks"].setdefault(("VSS", "lower"), []).extend([ENDCAP, self.ring_left + TAP / 2])
        self.port_tracks["VDD"] = (1, "lower", ENDCAP)
        self.port_tracks["VSS"] = (0, "lower", ENDCAP)
        self.anchors = {("VDD", 1): [self.column_left + TAP / 2], ("VSS", 0): [self.ring_left + TAP / 2]}
        self.fixed = {ENDCAP, self.width - ENDCAP, self.column_left + TAP / 2, self.ring_left + TAP / 2}

    def pack(self):
        """Left-edge packing of the lower and upper bands' tracks into rows; a supply gets a wide row of its own,
        and so does each net of the middle band, in its order."""
        for channel in self.channels:
            bands = {"lower": [], "middle": [], "upper": []}
            channel["rows"] = {}
            for (net, zone), xs in sorted(channel["tracks"].items(), key=lambda entry: min(entry[1])):
                left, right = min(xs), max(xs)
                width = SUPPLY if net in SUPPLIES else TRACK
                if zone == "middle":
                    continue
                for index, row in enumerate(bands[zone]):
                    if net not in SUPPLIES and row["width"] == TRACK and row["end"] + TRACK_PITCH < left:
                        row["end"] = right
                        break
                else:
                    index = len(bands[zone])
                    bands[zone].append({"end": right, "width": width})
                channel["rows"][(net, zone)] = index
            for index, net in enumerate(channel["middle"]):
                bands["middle"].append({"width": SUPPLY if net in SUPPLIES else TRACK})
                channel["rows"][(net, "middle")] = index
            channel["widths"] = [row["width"] for zone in ("lower", "middle", "upper") for row in bands[zone]]
            channel["offset"] = {"lower": 0, "middle": len(bands["lower"]), "upper": len(bands["lower"]) + len(bands["middle"])}

    # heights

    def stack(self):
        nmos, bias, pair = ROWS
        self.ring_bottom = 0.0
        nmos["base"] = TAP + 1.2
        tallest = max(item.height for item in nmos["built"])
        channel = self.channels[0]
        channel["bottom"] = nmos["base"] + tallest + GATE_ZONE + CLEARANCE
        top = self.channel_top(channel)
        self.well_bottom = top
        self.ntap_low = top + 0.3
        bias["base"] = self.ntap_low + TAP + 1.0
        tallest = max(item.height for item in bias["built"])
        channel = self.channels[1]
        channel["bottom"] = bias["base"] + tallest + GATE_ZONE + CLEARANCE
        top = self.channel_top(channel)
        pair["base"] = top + CLEARANCE + GATE_ZONE
        tallest = max(item.height for item in pair["built"])
        self.ntap_high = pair["base"] + tallest + 1.0
        self.well_top = self.ntap_high + TAP + 0.3
        channel = self.channels[2]
        channel["bottom"] = self.well_top + 0.2
        top = self.channel_top(channel)
        self.cap_bottom = top + 0.4
        self.island = (self.cap_bottom, self.cap_bottom + 2.0)
        self.plate_bottom = self.island[1] + 0.8
        self.mim_bottom = self.plate_bottom + PLATE_MARGIN
        self.mim_top = self.mim_bottom + self.capacitor.length
        self.ring_top = self.mim_top + PLATE_MARGIN + 0.2 - TAP
        self.height = self.ring_top + TAP
        nmos["tie"] = self.ring_bottom + TAP / 2
        bias["tie"] = self.ntap_low + TAP / 2
        pair["tie"] = self.ntap_high + TAP / 2

    def channel_top(self, channel):
        widths = channel["widths"] or [TRACK]
        channel["top"] = channel["bottom"] + 2 * CHANNEL_MARGIN + sum(widths) + len(widths) * TRACK_SPACE
        return channel["top"]

    def track_index(self, k, net, zone):
        channel = self.channels[k]
        zone = self.zone(k, net, zone)
        return channel["rows"][(net, zone)] + channel["offset"][zone]

    def track_width(self, k, net, zone):
        return self.channels[k]["widths"][self.track_index(k, net, zone)]

    def track_y(self, k, net, zone):
        channel = self.channels[k]
        index = self.track_index(k, net, zone)
        below = sum(channel["widths"][:index]) + index * TRACK_SPACE
        return channel["bottom"] + CHANNEL_MARGIN + TRACK_SPACE / 2 + below + channel["widths"][index] / 2

    # drawing

    def draw(self):
        self.collect()
        self.ports()
        self.share()
        self.verticals()
        self.pack()
        self.stack()
        self.draw_rows()
        self.draw_routes()
        self.draw_taps()
        self.draw_capacitors()
        self.draw_labels()

    def via(self, name, x, y):
        self.canvas.square(name, x, y, VIA)

    def draw_rows(self):
        canvas = self.canvas
        for row in ROWS:
            base = row["base"]
            for item in row["built"]:
                x = self.rows_left + item.x
                if isinstance(item, Resistor):
                    canvas.place(item.cell, x - item.left, base - item.low, 1)
                else:
                    canvas.place(item.cell, x, base)
            for item, net, side, indexes in row["bars"]:
                self.gate_bar(item, side, indexes, base)
            for x, item, side in row["straps"]:
                x += self.rows_left
                end = base + 0.3 if side == "down" else base + item.height - 0.3
                canvas.rect("Metal1", x - 0.15, end, x + 0.15, row["tie"])
            for x, y, net, side, kind in row["pins"]:
                x += self.rows_left
                if kind == "strip":
                    canvas.rect("Metal1", x - 0.105, base + y - 0.145, x + 0.105, base + y + 0.145)
            groups = {}
            for item in row["built"]:
                if isinstance(item, Array):
                    groups.setdefault(item.kind, []).append(item)
            for kind, items in groups.items():
                left = self.rows_left + min(item.x for item in items)
                right = self.rows_left + max(item.x + item.span for item in items)
                tallest = max(item.height for item in items)
                reach = 0.62 if kind == "pmos" else 0.52
                canvas.rect("ThickGateOx", left - reach, base - reach, right + reach, base + tallest + reach)
                if kind == "pmos":
                    canvas.rect("pSD", left - 0.3, base - 0.45, right + 0.3, base + tallest + 0.45)

    def gate_bar(self, item, side, indexes, base):
        canvas = self.canvas
        if side == "top":
            low = base + item.height + GATE_GAP
            edge = base + item.height
        else:
            low = base - GATE_GAP - GATE_BAR
            edge = base
        high = low + GATE_BAR
        left = min(item.finger_x(i)[0] for i in indexes) + self.rows_left
        right = max(item.finger_x(i)[1] for i in indexes) + self.rows_left
        canvas.rect("GatPoly", left, low, right, high)
        if item.rail:
            # a dummy's bar meets the straps of its strips
            left = min(left, item.strip_x(0) + self.rows_left - 0.15)
            right = max(right, item.strip_x(len(item.strips) - 1) + self.rows_left + 0.15)
        canvas.rect("Metal1", left, low, right, high)
        for i in indexes:
            finger_left, finger_right = (value + self.rows_left for value in item.finger_x(i))
            canvas.rect("GatPoly", finger_left, edge, finger_right, low if side == "bottom" else high)
            usable = finger_right - finger_left - 0.14
            count = max(1, int((usable + 0.2) // (CONTACT + 0.2)))
            start = (finger_left + finger_right) / 2 - (count - 1) * (CONTACT + 0.2) / 2
            for n in range(count):
                canvas.square("Cont", start + n * (CONTACT + 0.2), (low + high) / 2, CONTACT)

    def draw_routes(self):
        canvas = self.canvas
        landings = {}
        for k, row in enumerate(ROWS):
            base = row["base"]
            for x, y, net, side, kind in row["pins"]:
                x += self.rows_left
                y += base
                channel = k if side == "up" else k - 1
                zone = "lower" if side == "up" else "upper"
                track = self.track_y(channel, net, zone)
                self.via("Via1", x, y)
                canvas.rect("Metal2", x - STUB / 2, min(y, track) - ENDCAP, x + STUB / 2, max(y, track) + ENDCAP)
                landings.setdefault((track, net), []).append(x)
        # Stubs from both sides of a middle track may land closer than the Metal2 space: join them and keep
        # one Via2 for the pair.
        for (track, _), xs in landings.items():
            last = None
            for x in sorted(set(xs)):
                if last is not None and x - last < STUB + 0.21:
                    canvas.rect("Metal2", last, track - ENDCAP, x, track + ENDCAP)
                    if x - last < VIA + 0.22:
                        continue
                self.via("Via2", x, track)
                last = x
        for k, channel in enumerate(self.channels):
            for (net, zone), xs in channel["tracks"].items():
                y = self.track_y(k, net, zone)
                left, right = min(xs) - ENDCAP, max(xs) + ENDCAP
                anchors = self.anchors.get((net, k), []) if zone == self.zone(k, net, "lower") else []
                for x in anchors:
                    left, right = min(left, x - 0.42), max(right, x + 0.42)
                # a track for one via would be under the least Metal3 area
                if right - left < 0.6:
                    left, right = (left + right) / 2 - 0.3, (left + right) / 2 + 0.3
                width = self.track_width(k, net, zone)
                canvas.rect("Metal3", left, y - width / 2, right, y + width / 2)
                if net in self.vertical:
                    self.via("Via3", self.vertical[net], y)
                for x in anchors:
                    self.tie(x, y)
        for net, x in self.vertical.items():
            ys = [self.track_y(k, other, zone) for k, channel in enumerate(self.channels)
                  for (other, zone) in channel["tracks"] if other == net]
            if net in self.capacitor.nets:
                ys.append((self.island[0] + self.island[1]) / 2)
            canvas.rect("Metal4", x - VERTICAL / 2, min(ys) - ENDCAP, x + VERTICAL / 2, max(ys) + ENDCAP)

    def tie(self, x, y):
        """Metal1 to Metal3 at a tap."""
        canvas = self.canvas
        for dx in (-0.21, 0.21):
            for dy in (-0.21, 0.21):
                self.via("Via1", x + dx, y + dy)
                self.via("Via2", x + dx, y + dy)
        canvas.rect("Metal2", x - 0.42, y - 0.42, x + 0.42, y + 0.42)

    def draw_taps(self):
        canvas = self.canvas
        # substrate ring
        width = self.width
        self.tap("ptap1", 0.0, self.ring_bottom, width, self.ring_bottom + TAP)
        self.tap("ptap1", 0.0, self.ring_top, width, self.ring_top + TAP)
        self.tap("ptap1", 0.0, self.ring_bottom + TAP + TAP_GAP, TAP, self.ring_top - TAP_GAP)
        self.tap("ptap1", width - TAP, self.ring_bottom + TAP + TAP_GAP, width, self.ring_top - TAP_GAP)
        # n-well ties: bars under the bias row and over the pair, joined by a column
        nmos, bias, pair = ROWS
        pmos_right = self.rows_left + max(item.x + item.span for item in bias["built"] if isinstance(item, Array) and item.kind == "pmos")
        pair_right = self.rows_left + pair["width"]
        self.tap("ntap1", self.column_left, self.ntap_low, pmos_right + 1.0, self.ntap_low + TAP)
        self.tap("ntap1", self.column_left, self.ntap_high, pair_right + 1.0, self.ntap_high + TAP)
        self.tap("ntap1", self.column_left, self.ntap_low + TAP + TAP_GAP, self.column_left + TAP, self.ntap_high - TAP_GAP)
        canvas.rect("NWell", self.column_left - 0.3, self.well_bottom, pmos_right + 1.3, self.well_top)
        canvas.rect("NWell", self.column_left - 0.3, pair["base"] - 1.2, pair_right + 1.3, self.well_top)

    def tap(self, name, left, bottom, right, top):
        """A tie of the kit's PCell, 1 um across, with Metal1 over its whole length to join the next one."""
        if top - bottom > right - left:
            # Columns stand apart from the bars, because the PCell's end contacts come too close to a bar's
            # contacts at some lengths; Metal1 joins them.
            reach = TAP + TAP_GAP - 0.08
            self.canvas.rect("Metal1", left + 0.08, bottom - reach, right - 0.08, top + reach)
        else:
            self.canvas.rect("Metal1", left + 0.08, bottom + 0.08, right - 0.08, top - 0.08)
        across, along = (right - left, top - bottom) if top - bottom >= right - left else (top - bottom, right - left)
        cell = self.canvas.pcell(name, {"w": microns(round(across, 3)), "l": microns(round(along, 3))})
        if top - bottom >= right - left:
            self.canvas.place(cell, left, bottom)
        else:
            self.canvas.place(cell, right, bottom, 1)

    def draw_capacitors(self):
        canvas = self.canvas
        capacitor = self.capacitor
        cell = canvas.pcell("cmim", {"w": microns(capacitor.width), "l": microns(capacitor.length)})
        plate_left, plate_right = self.plate_left, self.plate_right
        left = plate_left + PLATE_MARGIN
        bus = (self.island[0], self.island[1])
        for n in range(self.units):
            x = left + n * (capacitor.width + MIM_SPACE)
            canvas.place(cell, x, self.mim_bottom)
            middle = x + capacitor.width / 2
            canvas.rect("TopMetal1", middle - 3.0, bus[0], middle + 3.0, self.mim_bottom + 2.0)
        canvas.rect("TopMetal1", plate_left, bus[0], plate_right, bus[1])
        top_net, bottom_net = capacitor.nets
        # top plate down to its Metal4 wire
        x = self.vertical[top_net]
        y = (bus[0] + bus[1]) / 2
        canvas.rect("Metal5", x - 0.85, bus[0] + 0.15, x + 0.85, bus[1] - 0.15)
        canvas.square("TopVia1", x, y, TOP_VIA)
        canvas.rect("Metal4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        for dx in (-0.21, 0.21):
            self.via("Via4", x + dx, y)
        # bottom plate tab down to its Metal4 wire
        x = self.vertical[bottom_net]
        if abs(x - self.vertical[top_net]) < 3.0:
            raise LayoutError(f"the {top_net} and {bottom_net} wires are too close for the plate tab")
        canvas.rect("Metal5", x - 0.5, y - 0.4, x + 0.5, self.plate_bottom + 0.1)
        canvas.rect("Metal4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        for dx in (-0.21, 0.21):
            self.via("Via4", x + dx, y)

    def draw_labels(self):
        canvas = self.canvas
        self.pins = {}
        for net, (k, zone, edge) in self.port_tracks.items():
            y = self.track_y(k, net, zone)
            left = 0.0 if edge < self.width / 2 else self.width - 1.0
            width = self.track_width(k, net, zone)
            box = pya.Box(nm(left), nm(y - width / 2), nm(left + 1.0), nm(y + width / 2))
            self.pins[net] = box
            text = pya.Text(net, pya.Trans(pya.Point(box.center().x, box.center().y)))
            canvas.top.shapes(canvas.layer("Metal3", LABEL)).insert(text)


def write(canvas, floor, gds_path, lef_path):
    top = canvas.top
    box = top.bbox()
    # port wires run out to the block's edge, past the ring's implant
    for net, pin in floor.pins.items():
        side = PORTS[net][0]
        reach = pya.Box(box.left, pin.bottom, pin.right, pin.top) if side == "left" else pya.Box(pin.left, pin.bottom, box.right, pin.top)
        top.shapes(canvas.layer("Metal3")).insert(reach)
        top.shapes(canvas.layer("Metal3", PIN)).insert(reach)
        floor.pins[net] = reach
    top.transform(pya.Trans(-box.left, -box.bottom))
    for net in floor.pins:
        floor.pins[net] = floor.pins[net].moved(-box.left, -box.bottom)
    text = abstract(canvas, floor)

    # both views go to temporary files first, so a failed run leaves no half-written one
    for path in (gds_path, lef_path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    # KLayout takes the format from the ending
    gds_temporary = os.path.splitext(gds_path)[0] + ".tmp.gds"
    canvas.layout.write(gds_temporary)
    with open(lef_path + ".tmp", "w") as file:
        file.write(text)
    os.replace(lef_path + ".tmp", lef_path)
    os.replace(gds_temporary, gds_path)


def abstract(canvas, floor):
    top = canvas.top
    box = top.bbox()
    width, height = box.width() / 1000, box.height() / 1000
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {CELL}",
             "  CLASS BLOCK ;", f"  FOREIGN {CELL} 0 0 ;", "  ORIGIN 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;"]

    def rect(b):
        return f"RECT {b.left / 1000:.3f} {b.bottom / 1000:.3f} {b.right / 1000:.3f} {b.top / 1000:.3f} ;"

    for net in floor.circuit.ports:
        _, direction, use = PORTS[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  "      LAYER Metal3 ;", f"        {rect(floor.pins[net])}", "    END", f"  END {net}"]
    lines.append("  OBS")
    for metal in METALS:
        region = pya.Region(top.begin_shapes_rec(canvas.layer(metal)))
        if region.is_empty():
            continue
        cover = pya.Region(box)
        if metal == "Metal3":
            for pin in floor.pins.values():
                cover -= pya.Region(pin.enlarged(250, 250))
        lines.append(f"    LAYER {metal} ;")
        for piece in cover.decompose_trapezoids_to_region(pya.Polygon.TD_simple).each():
            lines.append(f"      {rect(piece.bbox())}")
    lines += ["  END", f"END {CELL}", "", "END LIBRARY", ""]
    return "\n".join(lines)


try:
    main()
except (LayoutError, schematic.NetlistError) as error:
    print(f"two_stage_opamp.py: {error}", file=sys.stderr)
    sys.exit(1)
