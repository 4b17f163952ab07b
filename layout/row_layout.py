"""Row floor plan and channel routing of a block drawn with the SG13_dev PCells."""

from __future__ import annotations

from dataclasses import dataclass, field
from functools import cached_property
from itertools import combinations
from pathlib import Path

import pya

LIBRARY = "SG13_dev"
DBU_UM = 0.001
GRID_NM = 10

# IHP SG13G2 layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_LABEL = (30, 25)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
MIM = (36, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
BOUNDARY = (189, 0)

# Floor plan, in nm
DEVICE_GAP = 1000
STUB_PITCH = 600
STUB_WIDTH = 200
SPINE_WIDTH = 300
TRACK_WIDTH = 300
LANE_PITCH = 600
TRACK_GAP = 600
TRACK_END = 200
GATE_RISE = 500
GATE_NECK = 1000
GATE_BAR = 300
IMPLANT_OVER_GATE = 300
CHANNEL_GAP = 600
GUARD_ROOM = 3000
RING_ROOM = 2000
SPINE_ROOM = 300
REGION_GAP = 2500
WELL_OVER_TAP = 240
EDGE_MARGIN = 1000
EDGE_INSET = 200
PIN_LENGTH = 600

# Supply, in nm
RAIL_WIDTH = 2000
RAIL_CLEARANCE = 600
TRUNK_WIDTH = 3000
STRAP_WIDTH = 800
RAIL_VIA_PITCH = 4000
RAIL_VIA_SPACE = 1000
RAIL_CUTS = (2, 2)
# No more than three columns, so that the array keeps the plain via space (V2.b1).
TRUNK_CUTS = (3, 4)

# Capacitors, in nm
SIDE_MIN = 7000
MIM_AREA_MAX = 5625 * 10**6  # nm2, MIM.g
# Put the pads 1.6 um below the MIM, so that each Via4 keeps Magic's 0.81 um (MIM.i, which the KLayout deck
# lacks) and the TopVia1 island keeps 0.6 um from the wide bottom plate.
PAD_DROP = 1600
TOP_LEAD_WIDTH = 1640
BOTTOM_TAB_WIDTH = 600
DROP_WIDTH = 300
DROP_END = 300
CAPACITOR_GAP = 1000
CAPACITOR_STEP = 1000

# Row length search
SEARCH_START = 40000
SEARCH_STEP = 10000
SEARCH_ASPECT = 2
AREA_SLACK = 0.05

# Pads around the kit's one-cut via_stack, in nm
VIA_PAD_HALF_HEIGHT = 105
GATE_PATCH = (450, 300)
STRIP_PATCH = (290, 360)


@dataclass(frozen=True)
class Tap:
    cell: str
    width: int
    device_gap: int
    well: bool


PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}
CAPACITORS = {"cmim": "cmim"}

# Draw the ntap 1.2 um wide, for NBL.a and so that the contacts of abutting ring pieces keep Cnt.b.
TAPS = {
    "nmos": Tap("ptap1", 780, 1000, well=False),
    "pmos": Tap("ntap1", 1200, 1200, well=True),
}


class LayoutError(ValueError):
    """A circuit that this floor plan cannot draw."""


@dataclass(frozen=True)
class Footprint:
    activ: pya.Box
    strips: tuple[pya.Box, pya.Box]
    poly: pya.Box
    oxide: pya.Box
    implant: pya.Box | None
    gate_x: int

    @property
    def stubs(self) -> dict[str, int]:
        return {"s": self.strips[0].center().x, "g": self.gate_x, "d": self.strips[1].center().x}

    @property
    def jogged(self) -> bool:
        return self.gate_x > self.strips[1].center().x

    @property
    def left(self) -> int:
        return min(self.activ.left, self.strips[0].center().x - GATE_PATCH[0] // 2)

    @property
    def right(self) -> int:
        return max(self.activ.right, max(self.stubs.values()) + GATE_PATCH[0] // 2)


@dataclass
class Part:
    device: object
    cell: pya.Cell
    footprint: Footprint
    x: int = 0
    y: int = 0

    def straps(self, rail: str) -> list[str]:
        """The source and drain strips on rail, which drop to the tap strip under the row."""
        return [name for name in ("s", "d") if getattr(self.device, name) == rail]

    def terminals(self, rail: str = "") -> list[tuple[str, int]]:
        """Terminals that rise to the channel."""
        strapped = self.straps(rail)
        return [(getattr(self.device, name), self.x + x) for name, x in self.footprint.stubs.items()
                if name not in strapped]


@dataclass(frozen=True)
class Plates:
    mim: pya.Box
    top: pya.Box
    bottom: pya.Box

    @property
    def width(self) -> int:
        return self.bottom.width()

    def pads(self, top_left: bool) -> dict[str, int]:
        """Pad x of the top plate (d) and the bottom plate (s), from the bottom plate's left edge."""
        lead = TOP_LEAD_WIDTH // 2
        tab = BOTTOM_TAB_WIDTH // 2
        if top_left:
            return {"d": self.top.left - self.bottom.left + lead, "s": self.width - tab}
        return {"d": self.top.right - self.bottom.left - lead, "s": tab}

    def box(self, left: int, pad_y: int) -> pya.Box:
        return pya.Box(left, pad_y - TOP_LEAD_WIDTH // 2,
                       left + self.width, pad_y + PAD_DROP + self.bottom.top - self.mim.bottom)


@dataclass
class Capacitor:
    """A MIM capacitor over the rows. Its pads sit on the first lane of row home, with the bottom plate's left
    edge offset from the rows' left end, and each terminal drops on Metal4 to its net's track in the channel
    of row landings[terminal]."""
    device: object
    cell: pya.Cell
    plates: Plates
    home: int = 0
    offset: int = 0
    top_left: bool = True
    landings: dict[str, int] = field(default_factory=dict)
    x: int = 0
    pad_y: int = 0

    @property
    def box(self) -> pya.Box:
        return self.plates.box(self.x, self.pad_y)

    def terminals(self) -> list[tuple[str, str, int]]:
        return [(name, getattr(self.device, name), self.x + x) for name, x in self.plates.pads(self.top_left).items()]


@dataclass
class Chunk:
    parts: list[Part]
    room: int

    def offsets(self) -> tuple[list[int], int]:
        """Each part's origin from the chunk's left end, and the chunk's width with its end room."""
        origins: list[int] = []
        cursor = self.room
        for index, part in enumerate(self.parts):
            origin = cursor - part.footprint.left
            if index:
                last, before = origins[-1], self.parts[index - 1].footprint
                origin = max(origin,
                             last + before.activ.right + DEVICE_GAP - part.footprint.activ.left,
                             last + max(before.stubs.values()) + STUB_PITCH - min(part.footprint.stubs.values()))
            origins.append(origin)
            cursor = origin + part.footprint.right
        return origins, cursor + self.room

    def width(self) -> int:
        return self.offsets()[1]

    def place(self, x: int) -> None:
        for part, origin in zip(self.parts, self.offsets()[0]):
            part.x = x + origin


@dataclass
class Row:
    kind: str
    rail: str
    chunks: list[Chunk] = field(default_factory=list)
    tracks: dict[str, tuple[int, int]] = field(default_factory=dict)
    lanes: dict[str, int] = field(default_factory=dict)
    strip_y: int = 0
    activ_y: int = 0
    gate_y: int = 0
    lane_y: list[int] = field(default_factory=list)
    points: dict[str, list[int]] = field(default_factory=dict)
    top: int = 0

    @property
    def parts(self) -> list[Part]:
        return [part for chunk in self.chunks for part in chunk.parts]

    def length(self) -> int:
        return sum(chunk.width() for chunk in self.chunks) + GUARD_ROOM * (len(self.chunks) - 1)

    def tallest(self) -> int:
        return max(part.footprint.activ.height() for part in self.parts)

    def track_y(self, net: str) -> int:
        return self.lane_y[self.lanes[net]]

    @cached_property
    def lane_nets(self) -> list[list[str]]:
        nets: list[list[str]] = [[] for _ in self.lane_y]
        for net, lane in self.lanes.items():
            nets[lane].append(net)
        return nets


@dataclass
class Region:
    kind: str
    net: str
    rows: list[Row]
    bottom: int = 0
    top: int = 0
    strips: list[int] = field(default_factory=list)

    @property
    def tap(self) -> Tap:
        return TAPS[self.kind]

    @property
    def overhang(self) -> int:
        """How far the rail over each tap strip reaches past it on either side."""
        return max(0, (RAIL_WIDTH - self.tap.width) // 2)

    def rail(self, strip: int) -> tuple[int, int]:
        return strip - self.overhang, strip + self.tap.width + self.overhang

    @property
    def pin(self) -> tuple[int, int]:
        """The rail that reaches the left edge and carries the net's pin, the middle one."""
        return self.rail(self.strips[len(self.strips) // 2])


@dataclass
class Plan:
    regions: list[Region]
    spines: dict[str, int]
    edges: dict[str, tuple[str, Row]]
    ring_left: int
    ring_right: int
    trunks: tuple[tuple[int, int], tuple[int, int]]
    rows_left: int = 0
    capacitors: list[Capacitor] = field(default_factory=list)
    width: int = 0
    height: int = 0

    @property
    def rows(self) -> list[Row]:
        return [row for region in self.regions for row in region.rows]

    @property
    def rails(self) -> dict[str, Region]:
        return {region.net: region for region in self.regions}


# Device cells

def _nm(value_um: float, what: str) -> int:
    nm = round(value_um * 1000)
    if abs(value_um * 1000 - nm) > 1e-6 or nm % GRID_NM:
        raise LayoutError(f"{what} = {value_um} um is off the {GRID_NM} nm grid")
    return nm


def _um(nm: int) -> str:
    return f"{nm / 1000:g}u"


def _pcell(layout: pya.Layout, name: str, params: dict) -> pya.Cell:
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise LayoutError(f"the {LIBRARY} PCell {name} is missing; run KLayout with KLAYOUT_PATH set to the kit's klayout folder")
    return cell


def _boxes(cell: pya.Cell, layer: tuple[int, int]) -> list[pya.Box]:
    index = cell.layout().find_layer(*layer)
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)


def _one(cell: pya.Cell, layer: tuple[int, int], what: str) -> pya.Box:
    boxes = _boxes(cell, layer)
    if len(boxes) != 1:
        raise LayoutError(f"{cell.name} has {len(boxes)} {what} shapes, expected one")
    return boxes[0]


def measure(cell: pya.Cell) -> Footprint:
    """The PCell's source strip lies left of the gate and its drain strip right of it."""
    strips = _boxes(cell, METAL1)
    if len(strips) != 2:
        raise LayoutError(f"{cell.name} has {len(strips)} Metal1 strips, expected two")
    poly = _one(cell, GATPOLY, "GatPoly")
    implant = _boxes(cell, PSD)
    source, drain = (strip.center().x for strip in strips)
    gate_x = poly.center().x
    if min(gate_x - source, drain - gate_x) < STUB_PITCH:
        gate_x = drain + STUB_PITCH
    return Footprint(_one(cell, ACTIV, "Activ"), (strips[0], strips[1]), poly,
                     _one(cell, THICK_OXIDE, "ThickGateOx"), implant[0] if implant else None, gate_x)


def device_cells(circuit, layout: pya.Layout) -> dict[str, tuple[pya.Cell, Footprint]]:
    unknown = sorted({device.kind for device in circuit.devices} - set(PCELLS) - set(CAPACITORS))
    if unknown:
        raise LayoutError(f"devices of kind {', '.join(unknown)} have no drawing")
    variants: dict[tuple, tuple[pya.Cell, Footprint]] = {}
    cells = {}
    for device in circuit.devices:
        if device.kind not in PCELLS:
            continue
        key = (PCELLS[device.kind], _nm(device.w, f"{device.name} w"), _nm(device.l, f"{device.name} l"))
        if key not in variants:
            cell = _pcell(layout, key[0], {"w": _um(key[1]), "l": _um(key[2]), "ng": 1})
            variants[key] = (cell, measure(cell))
        cells[device.name] = variants[key]
    return cells


def capacitor_cells(circuit, layout: pya.Layout) -> list[Capacitor]:
    variants: dict[tuple, tuple[pya.Cell, Plates]] = {}
    capacitors = []
    for device in circuit.devices:
        if device.kind not in CAPACITORS:
            continue
        key = (CAPACITORS[device.kind], _nm(device.w, f"{device.name} w"), _nm(device.l, f"{device.name} l"))
        if min(key[1:]) < SIDE_MIN:
            raise LayoutError(f"{device.name} has a side under {SIDE_MIN / 1000:g} um, too short for its pads")
        if key[1] * key[2] > MIM_AREA_MAX:
            raise LayoutError(f"{device.name} is larger than one MIM may be (MIM.g)")
        if key not in variants:
            cell = _pcell(layout, key[0], {"w": _um(key[1]), "l": _um(key[2])})
            variants[key] = (cell, Plates(_one(cell, MIM, "MIM"), _one(cell, TOPMETAL1, "TopMetal1"),
                                          _one(cell, METAL5, "Metal5")))
        capacitors.append(Capacitor(device, *variants[key]))
    return capacitors


# Packing

def _is_link(first, second, uses: dict[str, int], labelled: set[str]) -> bool:
    return first.s == second.d and uses[first.s] == 2 and first.s not in labelled


def _chunks(parts: list[Part], room: int, length: int, uses: dict[str, int], labelled: set[str]) -> list[Chunk]:
    """Splits a group into chunks no longer than length, between series stacks where one fits."""
    chunks: list[Chunk] = []
    current: list[Part] = []
    for part in parts:
        if current and Chunk(current + [part], room).width() > length:
            following = current + [part]
            cut = len(current)
            while cut > 0 and _is_link(following[cut - 1].device, following[cut].device, uses, labelled):
                cut -= 1
            if cut == 0:
                cut = len(current)
            chunks.append(Chunk(current[:cut], room))
            current = current[cut:]
        current.append(part)
    if current:
        chunks.append(Chunk(current, room))
    return chunks


def _rows(kind: str, rail: str, chunks: list[Chunk], length: int) -> list[Row]:
    """First fit by decreasing width, so that small groups fill the ends of long rows."""
    rows: list[Row] = []
    for chunk in sorted(chunks, key=lambda chunk: -chunk.width()):
        for row in rows:
            if row.length() + GUARD_ROOM + chunk.width() <= length:
                break
        else:
            row = Row(kind, rail)
            rows.append(row)
        row.chunks.append(chunk)
    return rows


def _regions(circuit, cells, length: int, dummies) -> list[Region]:
    labelled = set(circuit.ports) | set(circuit.labels)
    uses: dict[str, int] = {}
    for device in circuit.devices:
        for net in (device.d, device.g, device.s):
            uses[net] = uses.get(net, 0) + 1

    regions = []
    for kind in PCELLS:
        devices = [device for device in circuit.devices if device.kind == kind]
        if not devices:
            continue
        bodies = sorted({device.b for device in devices})
        if len(bodies) != 1:
            raise LayoutError(f"{kind} bodies are on {', '.join(bodies)}; one ring takes one net")
        groups: dict[str, list[Part]] = {}
        for device in devices:
            groups.setdefault(device.group, []).append(Part(device, *cells[device.name]))
        chunks = []
        for group, parts in groups.items():
            room = max(part.footprint.activ.width() for part in parts) + DEVICE_GAP if dummies(group) else 0
            chunks += _chunks(parts, room, length, uses, labelled)
        regions.append(Region(kind, bodies[0], _rows(kind, bodies[0], chunks, length)))
    return regions


# Routing

def _lanes(tracks: dict[str, tuple[int, int]]) -> dict[str, int]:
    """Left-edge assignment: tracks TRACK_GAP apart share a lane."""
    ends: list[int] = []
    lanes = {}
    for net, (left, right) in sorted(tracks.items(), key=lambda item: (item[1], item[0])):
        lane = next((lane for lane, end in enumerate(ends) if end + TRACK_GAP <= left), len(ends))
        if lane == len(ends):
            ends.append(right)
        ends[lane] = right
        lanes[net] = lane
    return lanes


def _route(plan: Plan, circuit, sides: dict[str, str]) -> None:
    """Each net gets a track in the channel above every row it reaches, spanning its stubs, its capacitor
    drops and its spine. A supply net's pin sits on its own rail."""
    points: list[dict[str, list[int]]] = []
    for row in plan.rows:
        found: dict[str, list[int]] = {}
        for part in row.parts:
            for net, x in part.terminals(row.rail):
                found.setdefault(net, []).append(x)
        points.append(found)
    for capacitor in plan.capacitors:
        for name, net, x in capacitor.terminals():
            points[capacitor.landings[name]].setdefault(net, []).append(x)
    for found in points:
        for net in found.keys() & plan.spines.keys():
            found[net].append(plan.spines[net])

    rows = plan.rows
    for net in list(circuit.ports) + list(circuit.labels):
        side = sides.get(net, "left")
        if net in plan.rails:
            if side != "left":
                raise LayoutError(f"{net} is a supply, whose pin is on the left edge, not the {side}")
            continue
        present = [index for index, found in enumerate(points) if net in found]
        if not present:
            raise LayoutError(f"{net} reaches no row, so it has no track to label")
        if side == "left":
            index = min(present, key=lambda index: min(points[index][net]))
            points[index][net].append(EDGE_INSET + TRACK_END)
        elif side == "right":
            index = max(present, key=lambda index: max(points[index][net]))
            points[index][net].append(plan.width - EDGE_INSET - TRACK_END)
        else:
            raise LayoutError(f"side {side} of {net} is neither left nor right")
        plan.edges[net] = (side, rows[index])

    shortest = 2 * TRACK_END + STUB_PITCH
    for row, found in zip(rows, points):
        row.points = found
        for net, xs in found.items():
            left = min(xs) - TRACK_END
            row.tracks[net] = (left, max(max(xs) + TRACK_END, left + shortest))
        row.lanes = _lanes(row.tracks)


def _stack(plan: Plan) -> None:
    """Regions bottom up, each a ladder of tap strips under their rails, device rows and channels."""
    y = EDGE_MARGIN
    for region in plan.regions:
        tap, overhang = region.tap, region.overhang
        y += overhang
        region.bottom = y
        region.strips = []
        for row in region.rows:
            row.strip_y = y
            region.strips.append(y)
            row.activ_y = y + tap.width + max(tap.device_gap, overhang + RAIL_CLEARANCE)
            row.gate_y = row.activ_y + row.tallest() + GATE_RISE
            first = row.gate_y + GATE_BAR // 2 + CHANNEL_GAP + TRACK_WIDTH // 2
            row.lane_y = [first + lane * LANE_PITCH for lane in range(max(row.lanes.values()) + 1)]
            row.top = row.lane_y[-1] + TRACK_WIDTH // 2 + CHANNEL_GAP
            for part in row.parts:
                part.y = row.activ_y - part.footprint.activ.bottom
            y = row.top + overhang
        region.strips.append(y)
        region.top = y + tap.width
        y = region.top + overhang + REGION_GAP
    plan.height = y - REGION_GAP + EDGE_MARGIN

    for capacitor in plan.capacitors:
        capacitor.pad_y = plan.rows[capacitor.home].lane_y[0]
        plan.height = max(plan.height, capacitor.box.top + EDGE_MARGIN)


def plan(circuit, cells, length: int, sides: dict[str, str], dummies, capacitors: list[Capacitor] = ()) -> Plan:
    """The capacitors must have their places from _place, made on a plan of the same length without them."""
    regions = _regions(circuit, cells, length, dummies)
    rows = [row for region in regions for row in region.rows]

    # Spines join a net's tracks in several channels, and a supply net's tracks to its pin rail.
    rails = {region.net for region in regions}
    channels: dict[str, set[int]] = {}
    for index, row in enumerate(rows):
        for part in row.parts:
            for net, _ in part.terminals(row.rail):
                channels.setdefault(net, set()).add(index)
    for capacitor in capacitors:
        for name, landing in capacitor.landings.items():
            channels.setdefault(getattr(capacitor.device, name), set()).add(landing)
    shared = [net for net, found in channels.items() if len(found) > 1 or net in rails]
    spines = {net: EDGE_MARGIN + SPINE_WIDTH // 2 + column * STUB_PITCH for column, net in enumerate(shared)}

    # The ring sides lie under the trunks, which join the rails at both ends of each strip.
    thickest = max(region.tap.width for region in regions)
    trunk_left = EDGE_MARGIN + len(spines) * STUB_PITCH + SPINE_ROOM
    ring_left = trunk_left + (TRUNK_WIDTH - thickest) // 2
    rows_left = ring_left + thickest + RING_ROOM
    for row in rows:
        x = rows_left
        for chunk in row.chunks:
            chunk.place(x)
            x += chunk.width() + GUARD_ROOM
    ring_right = rows_left + max(row.length() for row in rows) + RING_ROOM + thickest
    trunk_right = ring_right + (TRUNK_WIDTH - thickest) // 2
    trunks = ((trunk_left, trunk_left + TRUNK_WIDTH), (trunk_right - TRUNK_WIDTH, trunk_right))
    width = trunk_right + EDGE_MARGIN
    for capacitor in capacitors:
        capacitor.x = rows_left + capacitor.offset
        width = max(width, capacitor.x + capacitor.plates.width + EDGE_MARGIN)

    result = Plan(regions, spines, {}, ring_left, ring_right, trunks, rows_left, list(capacitors), width=width)
    _route(result, circuit, sides)
    _stack(result)
    return result


# Capacitor placement

def _room(row: Row, tracks: dict[str, tuple[int, int]], net: str, span: tuple[int, int]) -> bool:
    """Whether span fits the net's lane, or for a net new to the row any lane, without a new lane."""
    lanes = [row.lanes[net]] if net in row.lanes else range(len(row.lane_y))
    for lane in lanes:
        if all(span[1] + TRACK_GAP <= tracks[other][0] or tracks[other][1] + TRACK_GAP <= span[0]
               for other in row.lane_nets[lane] if other != net):
            return True
    return False


def _extension(rows: list[Row], index: int, tracks: dict[str, tuple[int, int]], spines: dict[str, int],
               channels: dict[str, set[int]], net: str, x: int) -> tuple[int, int, int, tuple[int, int]]:
    """New spines, new lanes and new track and spine length that a terminal at x costs in a row, and the net's
    track after it."""
    row = rows[index]
    reach = (x - TRACK_END, x + TRACK_END)
    spine = 0
    climb = 0
    if net in tracks:
        old = tracks[net]
    elif channels.get(net):
        spine = int(net not in spines)
        old = (spines.get(net, EDGE_MARGIN),) * 2
        reached = [rows[other].lane_y[0] for other in channels[net]]
        climb = max(0, min(reached) - row.lane_y[0], row.lane_y[0] - max(reached))
    else:
        old = reach
    span = (min(old[0], reach[0]), max(old[1], reach[1]))
    before = tracks[net][1] - tracks[net][0] if net in tracks else 0
    lane = 0 if tracks.get(net) == span or _room(row, tracks, net, span) else 1
    return spine, lane, span[1] - span[0] - before + climb, span


def _lefts(base: Plan, capacitor: Capacitor, pads: dict[str, int], taken: list[pya.Box]) -> list[int]:
    """Bottom plate left edges to try: a grid over the cell, each terminal on a point or track end of its
    net, and right of every capacitor placed."""
    width = capacitor.plates.width
    lefts = set(range(EDGE_MARGIN, base.width - EDGE_MARGIN - width + 1, CAPACITOR_STEP))
    for row in base.rows:
        for name, x in pads.items():
            net = getattr(capacitor.device, name)
            lefts.update(point - x for point in row.points.get(net, ()))
            if net in row.tracks:
                left, right = row.tracks[net]
                lefts.update((left + TRACK_END - x, right - TRACK_END - x))
    lefts.add(max([base.width - EDGE_MARGIN - width] + [box.right + CAPACITOR_GAP for box in taken]))
    return sorted({left // GRID_NM * GRID_NM for left in lefts if left >= EDGE_MARGIN})


def _landing(rows: list[Row], tracks: list[dict[str, tuple[int, int]]], spines: dict[str, int],
             channels: dict[str, set[int]], costs: dict, home: int, net: str, x: int, pad_y: int,
             ceiling: int) -> tuple[tuple[int, int, int, int], int, tuple[int, int]] | None:
    """The cheapest channel from the home row up to ceiling for a terminal of net at x, as its cost (new
    spines, new lanes, new track, drop), its row and the net's track there."""
    best = None
    for index in range(home, len(rows)):
        row = rows[index]
        if row.lane_y[0] > ceiling:
            break
        y = row.track_y(net) if net in row.lanes else row.lane_y[-1] + LANE_PITCH
        if y > ceiling:
            continue
        if (index, net, x) not in costs:
            costs[index, net, x] = _extension(rows, index, tracks[index], spines, channels, net, x)
        spine, lane, added, span = costs[index, net, x]
        cost = (spine, lane, added, y - pad_y)
        if best is None or cost < best[0]:
            best = (cost, index, span)
    return best


def _place(base: Plan, capacitors: list[Capacitor]) -> None:
    """Largest first, each capacitor goes where the cell grows least, then where its terminals need the least
    new track and Metal4. A terminal lands in a channel from its home row up to under its own plate."""
    rows = base.rows
    tracks = [dict(row.tracks) for row in rows]
    channels: dict[str, set[int]] = {}
    for index, row in enumerate(rows):
        for net in row.tracks:
            channels.setdefault(net, set()).add(index)
    spines = dict(base.spines)
    taken: list[pya.Box] = []
    width, height = base.width, base.height
    gap = pya.Vector(CAPACITOR_GAP, CAPACITOR_GAP)

    for capacitor in sorted(capacitors, key=lambda capacitor: (-capacitor.plates.bottom.area(), capacitor.device.name)):
        costs: dict[tuple[int, str, int], tuple] = {}
        best = None
        for top_left in (True, False):
            pads = capacitor.plates.pads(top_left)
            lefts = _lefts(base, capacitor, pads, taken)
            for home, row in enumerate(rows):
                pad_y = row.lane_y[0]
                for left in lefts:
                    box = capacitor.plates.box(left, pad_y)
                    if any(box.enlarged(gap).overlaps(other) for other in taken):
                        continue
                    landings = {}
                    for name, x in pads.items():
                        net = getattr(capacitor.device, name)
                        landings[name] = _landing(rows, tracks, spines, channels, costs, home, net, left + x, pad_y,
                                                  box.top - DROP_END)
                    if None in landings.values():
                        continue
                    spine = sum(landing[0][0] for landing in landings.values())
                    lane = sum(landing[0][1] for landing in landings.values())
                    wire = sum(landing[0][2] + landing[0][3] for landing in landings.values())
                    area = ((max(width, box.right + EDGE_MARGIN) + spine * STUB_PITCH)
                            * (max(height, box.top + EDGE_MARGIN) + lane * LANE_PITCH))
                    key = (area, wire, home, left, not top_left)
                    if best is None or key < best[0]:
                        best = (key, home, left, top_left, box, landings)
        if best is None:
            raise LayoutError(f"{capacitor.device.name} fits nowhere over the rows")

        _, capacitor.home, left, capacitor.top_left, box, landings = best
        capacitor.offset = left - base.rows_left
        capacitor.landings = {name: landing[1] for name, landing in landings.items()}
        taken.append(box)
        width = max(width, box.right + EDGE_MARGIN)
        height = max(height, box.top + EDGE_MARGIN)
        for name, (_, index, span) in landings.items():
            net = getattr(capacitor.device, name)
            tracks[index][net] = span
            channels.setdefault(net, set()).add(index)
            if len(channels[net]) > 1:
                spines.setdefault(net, EDGE_MARGIN)


def _apart(result: Plan) -> bool:
    """Whether each capacitor with its drops keeps CAPACITOR_GAP from the others, once the rows have grown."""
    extents = []
    for capacitor in result.capacitors:
        extent = capacitor.box
        for name, net, x in capacitor.terminals():
            y = result.rows[capacitor.landings[name]].track_y(net)
            extent += pya.Box(x, y - DROP_END, x, y + DROP_END)
        extents.append(extent)
    gap = pya.Vector(CAPACITOR_GAP, CAPACITOR_GAP)
    return not any(first.enlarged(gap).overlaps(second) for first, second in combinations(extents, 2))


def _with_capacitors(circuit, cells, capacitors: list[Capacitor], base: Plan, length: int,
                     sides: dict[str, str], dummies) -> Plan | None:
    if not capacitors:
        return base
    placed = [Capacitor(capacitor.device, capacitor.cell, capacitor.plates) for capacitor in capacitors]
    _place(base, placed)
    result = plan(circuit, cells, length, sides, dummies, placed)
    return result if _apart(result) else None


def best_plan(circuit, cells, capacitors: list[Capacitor], sides: dict[str, str], dummies) -> Plan:
    """Row lengths are tried in steps until the transistors alone make a cell twice as wide as high or each
    region is one row. With the capacitors placed, the squarest of the cells within AREA_SLACK of the smallest wins."""
    widest = max(footprint.right - footprint.left for _, footprint in cells.values())
    length = max(3 * widest, SEARCH_START)
    bases = []
    while True:
        base = plan(circuit, cells, length, sides, dummies)
        bases.append((base.width * base.height, length, base))
        if base.width > SEARCH_ASPECT * base.height or all(len(region.rows) == 1 for region in base.regions):
            break
        length += SEARCH_STEP

    # Capacitors seldom make a cell smaller, so a base beyond AREA_SLACK of the smallest cell so far is not placed.
    candidates = []
    for area, length, base in sorted(bases, key=lambda item: item[:2]):
        if candidates and area > min(candidate.width * candidate.height for candidate in candidates) * (1 + AREA_SLACK):
            break
        candidate = _with_capacitors(circuit, cells, capacitors, base, length, sides, dummies)
        if candidate is not None:
            candidates.append(candidate)
    if not candidates:
        raise LayoutError("in every floor plan tried, a capacitor's drops run into another capacitor")
    smallest = min(candidate.width * candidate.height for candidate in candidates)
    near = [candidate for candidate in candidates if candidate.width * candidate.height <= smallest * (1 + AREA_SLACK)]
    return min(near, key=lambda candidate: max(candidate.width / candidate.height, candidate.height / candidate.width))


# Drawing

class Canvas:
    def __init__(self, layout: pya.Layout, top: pya.Cell):
        self.layout = layout
        self.top = top
        self.vias: dict[tuple[str, str, tuple[int, int]], pya.Cell] = {}

    def box(self, layer: tuple[int, int], left: int, bottom: int, right: int, top: int) -> None:
        self.top.shapes(self.layout.layer(*layer)).insert(pya.Box(left, bottom, right, top))

    def patch(self, layer: tuple[int, int], x: int, y: int, size: tuple[int, int]) -> None:
        self.box(layer, x - size[0] // 2, y - size[1] // 2, x + size[0] // 2, y + size[1] // 2)

    def place(self, cell: pya.Cell, x: int, y: int) -> None:
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Vector(x, y))))

    def via(self, bottom: str, top: str, x: int, y: int, cuts: tuple[int, int] = (1, 1)) -> None:
        key = (bottom, top, cuts)
        if key not in self.vias:
            self.vias[key] = _pcell(self.layout, "via_stack", {
                "b_layer": bottom, "t_layer": top, "vn_columns": cuts[0], "vn_rows": cuts[1]})
        self.place(self.vias[key], x, y)

    def label(self, text: str, left: int, bottom: int, right: int, top: int) -> None:
        self.box(METAL3_PIN, left, bottom, right, top)
        centre = pya.Box(left, bottom, right, top).center()
        self.top.shapes(self.layout.layer(*METAL3_LABEL)).insert(pya.Text(text, centre.x, centre.y))


def _draw_part(canvas: Canvas, row: Row, part: Part) -> None:
    footprint = part.footprint
    canvas.place(part.cell, part.x, part.y)

    # gate contact, past the drain on short gates
    poly = footprint.poly.moved(part.x, part.y)
    centre = poly.center().x
    neck = min(poly.width(), GATE_NECK)
    top = row.gate_y + GATE_BAR // 2
    canvas.box(GATPOLY, centre - neck // 2, poly.top, centre + neck // 2, top)
    gate_x = part.x + footprint.gate_x
    if footprint.jogged:
        canvas.box(GATPOLY, centre - neck // 2, row.gate_y - GATE_BAR // 2, gate_x + GATE_BAR // 2, top)
    canvas.via("GatPoly", "Metal2", gate_x, row.gate_y)
    canvas.patch(METAL1, gate_x, row.gate_y, GATE_PATCH)

    # Put each source and drain via on a Metal1 patch, because a 0.3 um strip alone breaks M1.d.
    starts = {"g": (gate_x, row.gate_y)}
    strapped = part.straps(row.rail)
    for name, strip in zip(("s", "d"), footprint.strips):
        strip = strip.moved(part.x, part.y)
        if name in strapped:
            _draw_strap(canvas, row, strip)
            continue
        x, y = strip.center().x, strip.top - VIA_PAD_HALF_HEIGHT
        canvas.via("Metal1", "Metal2", x, y)
        canvas.box(METAL1, x - STRIP_PATCH[0] // 2, strip.top - STRIP_PATCH[1], x + STRIP_PATCH[0] // 2, strip.top)
        starts[name] = (x, y)

    for name, (x, y) in starts.items():
        track_y = row.track_y(getattr(part.device, name))
        canvas.box(METAL2, x - STUB_WIDTH // 2, y - STUB_WIDTH // 2, x + STUB_WIDTH // 2, track_y + STUB_WIDTH // 2)
        canvas.via("Metal2", "Metal3", x, track_y)


def _draw_strap(canvas: Canvas, row: Row, strip: pya.Box) -> None:
    """Metal1 from a source or drain strip down into the tap strip, wide below the Activ."""
    x = strip.center().x
    canvas.box(METAL1, strip.left, row.strip_y, strip.right, strip.top)
    canvas.box(METAL1, x - STRAP_WIDTH // 2, row.strip_y, x + STRAP_WIDTH // 2, row.activ_y - RAIL_CLEARANCE // 2)


def _draw_row(canvas: Canvas, row: Row) -> None:
    oxide = pya.Box()
    implant = pya.Box()
    for part in row.parts:
        _draw_part(canvas, row, part)
        oxide += part.footprint.oxide.moved(part.x, part.y)
        if part.footprint.implant is not None:
            implant += part.footprint.implant.moved(part.x, part.y)

    # Draw one oxide and one implant shape a row, so that gaps between devices cannot break TGO.e or pSD.b.
    canvas.box(THICK_OXIDE, oxide.left, oxide.bottom, oxide.right, oxide.top)
    if not implant.empty():
        canvas.box(PSD, implant.left, implant.bottom, implant.right, row.gate_y + GATE_BAR // 2 + IMPLANT_OVER_GATE)

    for net, (left, right) in row.tracks.items():
        y = row.track_y(net)
        canvas.box(METAL3, left, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2)


def _draw_ring(canvas: Canvas, plan: Plan, region: Region) -> None:
    tap = region.tap
    left, right = plan.ring_left, plan.ring_right
    strips = [row.strip_y for row in region.rows] + [region.top - tap.width]

    # Cover each piece with Metal1 edge to edge, because the piece's own Metal1 stops short of its ends.
    for y in strips:
        canvas.place(_pcell(canvas.layout, tap.cell, {"w": _um(right - left), "l": _um(tap.width)}), left, y)
        canvas.box(METAL1, left, y, right, y + tap.width)
    for lower, upper in zip(strips, strips[1:]):
        side = _pcell(canvas.layout, tap.cell, {"w": _um(tap.width), "l": _um(upper - lower - tap.width)})
        for x in (left, right - tap.width):
            canvas.place(side, x, lower + tap.width)
            canvas.box(METAL1, x, lower + tap.width, x + tap.width, upper)

    if tap.well:
        canvas.box(NWELL, left - WELL_OVER_TAP, region.bottom - WELL_OVER_TAP,
                   right + WELL_OVER_TAP, region.top + WELL_OVER_TAP)


def _spread(fixed: list[int], left: int, right: int) -> list[int]:
    """Via places along a strip from left to right: one at each of fixed and more up to RAIL_VIA_PITCH
    apart, none closer than RAIL_VIA_SPACE to another."""
    wanted = sorted(fixed) + [x for x in range(left, right + 1, RAIL_VIA_PITCH)
                              if all(abs(x - other) >= RAIL_VIA_PITCH // 2 for other in fixed)]
    kept: list[int] = []
    for x in wanted:
        if all(abs(x - other) >= RAIL_VIA_SPACE for other in kept):
            kept.append(x)
    return sorted(kept)


def _draw_rails(canvas: Canvas, plan: Plan, region: Region) -> None:
    """A Metal2 and Metal3 rail over each tap strip, joined to the strip at every strap and every few um,
    and to the Metal2 trunks over the ring's sides. Its middle rail reaches the left edge as the pin."""
    tap = region.tap
    (outer, _), (_, far) = plan.trunks
    left, right = plan.ring_left, plan.ring_right
    lowest, highest = region.rail(region.strips[0])[0], region.rail(region.strips[-1])[1]
    for trunk_left, trunk_right in plan.trunks:
        canvas.box(METAL2, trunk_left, lowest, trunk_right, highest)

    straps = [[part.x + part.footprint.stubs[name] for part in row.parts for name in part.straps(row.rail)]
              for row in region.rows] + [[]]
    ends = (left + tap.width // 2, right - tap.width // 2)
    inner = (plan.trunks[0][1] + RAIL_VIA_SPACE, plan.trunks[1][0] - RAIL_VIA_SPACE)
    for strip, fixed in zip(region.strips, straps):
        bottom, top = region.rail(strip)
        canvas.box(METAL2, outer, bottom, far, top)
        canvas.box(METAL3, outer, bottom, far, top)
        for x in _spread(fixed, *inner):
            canvas.via("Metal1", "Metal3", x, strip + tap.width // 2, RAIL_CUTS)
        for x, (trunk_left, trunk_right) in zip(ends, plan.trunks):
            canvas.via("Metal1", "Metal2", x, strip + tap.width // 2, RAIL_CUTS)
            canvas.via("Metal2", "Metal3", (trunk_left + trunk_right) // 2, (bottom + top) // 2, TRUNK_CUTS)

    for lower, upper in zip(region.strips, region.strips[1:]):
        for x in ends:
            for y in _spread([], lower + tap.width + RAIL_VIA_PITCH // 2, upper - RAIL_VIA_PITCH // 2):
                canvas.via("Metal1", "Metal2", x, y, RAIL_CUTS)

    bottom, top = region.pin
    canvas.box(METAL3, EDGE_INSET, bottom, outer, top)
    canvas.label(region.net, EDGE_INSET, bottom, EDGE_INSET + PIN_LENGTH, top)


def _draw_capacitor(canvas: Canvas, plan: Plan, capacitor: Capacitor) -> None:
    plates = capacitor.plates
    pad_y = capacitor.pad_y
    origin = pya.Vector(capacitor.x - plates.bottom.left, pad_y + PAD_DROP - plates.mim.bottom)
    canvas.place(capacitor.cell, origin.x, origin.y)
    pads = {name: x for name, _, x in capacitor.terminals()}

    # top plate lead and bottom plate tab
    lead = TOP_LEAD_WIDTH // 2
    top = plates.top.moved(origin)
    canvas.box(TOPMETAL1, pads["d"] - lead, pad_y - lead, pads["d"] + lead, top.bottom + TOP_LEAD_WIDTH)
    canvas.via("Metal4", "TopMetal1", pads["d"], pad_y)
    tab = BOTTOM_TAB_WIDTH // 2
    bottom = plates.bottom.moved(origin)
    canvas.box(METAL5, pads["s"] - tab, pad_y - tab, pads["s"] + tab, bottom.bottom + tab)
    canvas.via("Metal4", "Metal5", pads["s"], pad_y)

    for name, net, x in capacitor.terminals():
        y = plan.rows[capacitor.landings[name]].track_y(net)
        canvas.box(METAL4, x - DROP_WIDTH // 2, min(y, pad_y) - DROP_END, x + DROP_WIDTH // 2, max(y, pad_y) + DROP_END)
        canvas.via("Metal3", "Metal4", x, y)


def draw(plan: Plan, layout: pya.Layout, top: pya.Cell) -> None:
    canvas = Canvas(layout, top)
    for region in plan.regions:
        _draw_ring(canvas, plan, region)
        _draw_rails(canvas, plan, region)
        for row in region.rows:
            _draw_row(canvas, row)
    for capacitor in plan.capacitors:
        _draw_capacitor(canvas, plan, capacitor)

    for net, x in plan.spines.items():
        ys = [row.track_y(net) for row in plan.rows if net in row.lanes]
        canvas.box(METAL2, x - SPINE_WIDTH // 2, min(ys) - SPINE_WIDTH // 2, x + SPINE_WIDTH // 2, max(ys) + SPINE_WIDTH // 2)
        for y in ys:
            canvas.via("Metal2", "Metal3", x, y)
        if net in plan.rails:
            bottom, top = plan.rails[net].pin
            canvas.box(METAL2, x - SPINE_WIDTH // 2, min(ys + [bottom]), x + SPINE_WIDTH // 2, max(ys + [top]))
            canvas.via("Metal2", "Metal3", x, (bottom + top) // 2, (1, TRUNK_CUTS[1]))

    for net, (side, row) in plan.edges.items():
        y = row.track_y(net)
        left = EDGE_INSET if side == "left" else plan.width - EDGE_INSET - PIN_LENGTH
        canvas.label(net, left, y - TRACK_WIDTH // 2, left + PIN_LENGTH, y + TRACK_WIDTH // 2)
    canvas.box(BOUNDARY, 0, 0, plan.width, plan.height)


def write(circuit, path: str | Path, sides: dict[str, str], dummies) -> Plan:
    """Draws circuit as one top cell. sides puts a labelled net on the left (default) or right edge, and
    dummies(group) says whether a group's rows keep room for a dummy at each end."""
    layout = pya.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell(circuit.name)
    chosen = best_plan(circuit, device_cells(circuit, layout), capacitor_cells(circuit, layout), sides, dummies)
    draw(chosen, layout, top)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return chosen
