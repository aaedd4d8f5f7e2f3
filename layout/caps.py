"""Draws the common-centroid MIM array warlet_caps from the branch table."""

import argparse
import itertools
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.coefficients import read_table  # noqa: E402

HALVES = ("p", "n")
ROW_PAIRS = 10              # a block is 21 units high
BRANCHES_PER_PAIR = 2       # both halves of two branches fill the four bottom tracks of a column
CENTRE_COLUMN_BRANCHES = 2

# LAYERS
MET3, CAPM, VIA3, MET4 = (70, 20), (89, 44), (70, 44), (71, 20)
MET3_LABEL, MET3_PIN = (70, 5), (70, 16)

# UNIT SITE, in nm from the lower left corner of its bottom plate
PITCH_X = 9440
PITCH_Y = 6480              # 5.28 um plate and the 1.2 um plate-to-plate space
PLATE = (8240, 5280)        # capm, then the bottom-track landing strip on the right
PLATE_TOP = (140, 140, 5140, 5140)   # capm on its plate
VIA = 200
VIA_ROWS = [280 + 400 * row for row in range(12)]
TRACK_HALF = 170
# Met4 lanes of a column, left to right: the tops of one half, a vss split, the tops of the other half, the
# middle shield, the bottoms in the same order about their own split, and the edge shield against the next
# column's tops. A track's neighbours are shields or tracks of its own half.
TOP_TRACK_X = [380, 1250, 2990, 3860]       # outer and inner of the first half, inner and outer of the second
BOTTOM_TRACK_X = [5380, 6050, 7380, 8050]
TOP_SPLIT_X = 2120
MIDDLE_SHIELD_X = 4730      # over capm, so it ties the dummies' tops
BOTTOM_SPLIT_X = 6715       # on the landing strip, so it ties the dummies' plates
EDGE_SHIELD_X = 8935

# CHANNELS
CHANNEL_GAP = 1300          # met3 keeps 1.2 um from a bottom plate and 1.34 um from capm
BUS_PITCH = 640
BUS_HALF = 170
PIN_LENGTH = 800


@dataclass
class Block:
    integrator: int
    pairs: int                                  # column pairs each side of the centre column
    units: dict = field(default_factory=dict)   # (x, y) from the centre, in sites -> (branch, half)

    @property
    def columns(self):
        return 2 * self.pairs + 1

    @property
    def rows(self):
        return 2 * ROW_PAIRS + 1


def quad_slots(units):
    """Row-pair slots a branch takes: two units of each half a slot, one more slot and three loose units if odd."""
    if units < 3 and units % 2:
        raise ValueError(f"{units} units a half can't be placed about a common centroid")
    return units // 2 if units % 2 == 0 else (units - 3) // 2 + 1


def pack(demands):
    """Fill column pairs in order, at most BRANCHES_PER_PAIR branches a pair; returns [[(name, slots), ...], ...]."""
    pairs = [[]]
    used = 0
    for name, slots in demands:
        while slots:
            if used == ROW_PAIRS or len(pairs[-1]) == BRANCHES_PER_PAIR:
                pairs.append([])
                used = 0
            take = min(slots, ROW_PAIRS - used)
            pairs[-1].append((name, take))
            used += take
            slots -= take
    return pairs


def spread(contents):
    """Row pairs 1..ROW_PAIRS of one column pair, interleaving its branches; empty slots go to the outer rows."""
    tokens = [((index + 0.5) / slots, order, name) for order, (name, slots) in enumerate(contents) for index in range(slots)]
    names = [name for _, _, name in sorted(tokens)]
    return {row_pair: name for row_pair, name in enumerate(names, start=1)}


def place_block(integrator, branches):
    mine = [branch for branch in branches if branch.integrator == integrator]
    integrating = [branch for branch in mine if branch.kind == "integrating"]
    if len(integrating) != 1:
        raise ValueError(f"integrator {integrator} needs exactly one integrating branch")
    others = [branch for branch in mine if branch.kind != "integrating"]
    counts = {branch.name: int(branch.value) for branch in mine}
    slots = {name: quad_slots(units) for name, units in counts.items()}

    # The integrating capacitor holds the centre pairs; the other branches go in the order that needs fewest pairs.
    best = None
    for order in itertools.permutations(others):
        pairs = pack([(integrating[0].name, slots[integrating[0].name])] + [(branch.name, slots[branch.name]) for branch in order])
        if best is None or len(pairs) < len(best):
            best = pairs
    block = Block(integrator, len(best))
    rows = {}
    for pair, contents in enumerate(best, start=1):
        for row_pair, name in spread(contents).items():
            rows.setdefault(name, []).append((pair, row_pair))

    # Odd halves: one slot is split into three units a half whose centroid is still the centre. The integrating
    # capacitor borrows the centre row at twice its column; the others borrow the centre column at twice their row.
    centre_row_pairs = set()
    centre_column = 0
    for name, units in counts.items():
        cells = rows[name]
        odd = None
        if units % 2:
            if name == integrating[0].name:
                columns = {pair for pair, _ in cells}
                odd = next((cell for cell in cells if 2 * cell[0] in columns and cell[0] not in centre_row_pairs), None)
                if odd is None:
                    raise ValueError(f"{name}: no column pair a with 2a of its own for its odd unit")
                centre_row_pairs.add(odd[0])
            else:
                centre_column += 1
                odd = next((cell for cell in sorted(cells, key=lambda cell: cell[1])
                            if 2 * cell[1] <= ROW_PAIRS and (0, 2 * cell[1]) not in block.units), None)
                if odd is None or centre_column > CENTRE_COLUMN_BRANCHES:
                    raise ValueError(f"integrator {integrator}: no room in the centre column for {name}")
        for a, t in cells:
            if (a, t) != odd:
                put = {(a, t): "p", (-a, -t): "p", (-a, t): "n", (a, -t): "n"}
            elif name == integrating[0].name:
                put = {(2 * a, 0): "p", (-a, t): "p", (-a, -t): "p", (-2 * a, 0): "n", (a, t): "n", (a, -t): "n"}
            else:
                put = {(0, 2 * t): "p", (a, -t): "p", (-a, -t): "p", (0, -2 * t): "n", (a, t): "n", (-a, t): "n"}
            for cell, half in put.items():
                if cell in block.units:
                    raise ValueError(f"integrator {integrator}: site {cell} taken twice")
                block.units[cell] = (name, half)
    return block


def place(branches):
    blocks = [place_block(integrator, branches) for integrator in sorted({branch.integrator for branch in branches})]
    for block in blocks:
        for column in range(-block.pairs, block.pairs + 1):
            halves = {unit for (x, _), unit in block.units.items() if x == column}
            if len(halves) > len(BOTTOM_TRACK_X):
                raise ValueError(f"integrator {block.integrator}, column {column}: {len(halves)} branch halves")
    return blocks


def centroid(block, name, half):
    sites = [cell for cell, unit in block.units.items() if unit == (name, half)]
    return (sum(x for x, _ in sites) * PITCH_X / len(sites) / 1000, sum(y for _, y in sites) * PITCH_Y / len(sites) / 1000)


def swapped(block, x):
    """Whether column x of a block takes the n half in the lanes that the p half takes elsewhere.

    Column -x holds the units of column x with the halves exchanged. Where the halves have equal counts there,
    column -x takes the other lane order, so each half sits in every lane equally often. The odd units of an
    integrating capacitor leave two column pairs uneven. Each of those pairs keeps one order on both sides,
    so a lane's coupling cancels in the differential ratio, and the two pairs take opposite orders."""
    def uneven(column):
        found = {}
        for (site, _), (name, half) in block.units.items():
            if site == column:
                found[name] = found.get(name, 0) + (1 if half == "p" else -1)
        return any(found.values())

    pairs = [pair for pair in range(1, block.pairs + 1) if uneven(pair) or uneven(-pair)]
    if abs(x) in pairs:
        return pairs.index(abs(x)) % 2 == 1
    return x < 0


def lanes(block, x, order):
    """Lane index of each branch half in column x: 0 and 1 for the first half, 3 and 2 for the other."""
    first_half, second_half = HALVES[::-1] if swapped(block, x) else HALVES
    names = sorted({name for (column, _), (name, _) in block.units.items() if column == x}, key=order.index)
    lane = {}
    for rank, name in enumerate(names):
        lane[(name, first_half)] = rank
        lane[(name, second_half)] = len(TOP_TRACK_X) - 1 - rank
    return lane


# DRAWING
def draw(branches, blocks, path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("warlet_caps")
    shapes = {key: top.shapes(layout.layer(*key)) for key in (MET3, CAPM, VIA3, MET4, MET3_LABEL, MET3_PIN)}

    def box(key, left, bottom, right, upper):
        shapes[key].insert(db.Box(left, bottom, right, upper))

    def vias(x, y0):
        for row in VIA_ROWS:
            box(VIA3, x - VIA // 2, y0 + row, x + VIA // 2, y0 + row + VIA)

    columns = sum(block.columns for block in blocks) + 2
    rows = blocks[0].rows + 2

    # RING OF DUMMIES ON ONE VSS PLATE
    right = (columns - 1) * PITCH_X + PLATE[0]
    upper = (rows - 1) * PITCH_Y + PLATE[1]
    box(MET3, 0, 0, right, PLATE[1])
    box(MET3, 0, upper - PLATE[1], right, upper)
    box(MET3, 0, 0, PLATE[0], upper)
    box(MET3, right - PLATE[0], 0, right, upper)

    # UNITS AND DUMMIES
    top_tracks, bottom_tracks = {}, {}      # (column, x) -> net
    reach = {}                              # (column, x) -> top end of a bottom track
    paired = set()                          # columns holding two branches
    dummies = {column: set(range(rows)) if column in (0, columns - 1) else {0, rows - 1} for column in range(columns)}
    order = [branch.name for branch in branches]
    first = 1
    for block in blocks:
        centre = first + block.pairs
        for column in range(first, first + block.columns):
            lane = lanes(block, column - centre, order)
            if len(lane) > len(HALVES):
                paired.add(column)
            for row in range(1, rows - 1):
                x0, y0 = column * PITCH_X, row * PITCH_Y
                box(MET3, x0, y0, x0 + PLATE[0], y0 + PLATE[1])
                unit = block.units.get((column - centre, row - 1 - ROW_PAIRS))
                if unit is None:
                    dummies[column].add(row)
                    continue
                name, half = unit
                top_x = x0 + TOP_TRACK_X[lane[unit]]
                bottom_x = x0 + BOTTOM_TRACK_X[lane[unit]]
                vias(top_x, y0)
                vias(bottom_x, y0)
                top_tracks[(column, top_x)] = f"{name}_{half}_t"
                bottom_tracks[(column, bottom_x)] = f"{name}_{half}_b"
                reach[(column, bottom_x)] = max(reach.get((column, bottom_x), 0), y0 + VIA_ROWS[-1] + VIA + 100)
        first += block.columns

    # SHIELDS
    # The splits part the halves only where a column holds two branches. Elsewhere the halves are over 2 um
    # apart, and a full strip would load every bottom plate under it, so the bottom split reaches from each ring
    # row only as far as the dummies it ties.
    def strip(x, low_row, high_row):
        box(MET4, x - TRACK_HALF, low_row * PITCH_Y + VIA_ROWS[0] - 100, x + TRACK_HALF, high_row * PITCH_Y + VIA_ROWS[-1] + VIA + 100)

    middle = rows // 2
    for column in range(columns):
        x0 = column * PITCH_X
        for row in range(rows):
            y0 = row * PITCH_Y
            box(CAPM, x0 + PLATE_TOP[0], y0 + PLATE_TOP[1], x0 + PLATE_TOP[2], y0 + PLATE_TOP[3])
            if row in dummies[column]:
                vias(x0 + MIDDLE_SHIELD_X, y0)
                vias(x0 + BOTTOM_SPLIT_X, y0)
            if row in (0, rows - 1) and column < columns - 1:
                vias(x0 + EDGE_SHIELD_X, y0)
        strip(x0 + MIDDLE_SHIELD_X, 0, rows - 1)
        if column < columns - 1:
            strip(x0 + EDGE_SHIELD_X, 0, rows - 1)
        if column in paired:
            strip(x0 + TOP_SPLIT_X, 0, rows - 1)
            strip(x0 + BOTTOM_SPLIT_X, 0, rows - 1)
            # The top split reaches vss through the middle shield, below the tops, which start in the first unit row.
            box(MET4, x0 + TOP_SPLIT_X, VIA_ROWS[0] - 100, x0 + MIDDLE_SHIELD_X, VIA_ROWS[0] + VIA + 100)
        else:
            strip(x0 + BOTTOM_SPLIT_X, 0, max(row for row in dummies[column] if row <= middle))
            strip(x0 + BOTTOM_SPLIT_X, min(row for row in dummies[column] if row > middle), rows - 1)
        # The middle shield reaches vss through the bottom split, above the bottoms, which end in the last unit row.
        box(MET4, x0 + MIDDLE_SHIELD_X, upper - PLATE[1] + VIA_ROWS[-1] - 100, x0 + BOTTOM_SPLIT_X, upper - PLATE[1] + VIA_ROWS[-1] + VIA + 100)
    first_row_top = PITCH_Y + VIA_ROWS[0] - 100

    # CHANNELS: tops leave upwards, bottoms downwards, so no driven bus runs beside or across a summing node.
    # Every top runs the full height of its column, so each unit lies under the same tops whatever its row and
    # both halves of a branch cross the units of the other branches alike. A bottom couples only to other
    # bottoms, which the ratios never see, so it stops at its last unit.
    def channel(tracks, upwards):
        buses = {}
        for block in blocks:
            # All p buses, one pitch left empty, then the n buses, so that no p bus runs beside an n bus.
            mine = [branch.name for branch in branches if branch.integrator == block.integrator]
            for index, half in enumerate(HALVES):
                for position, name in enumerate(mine):
                    offset = CHANNEL_GAP + BUS_HALF + (index * (len(mine) + 1) + position) * BUS_PITCH
                    buses[f"{name}_{half}_{'t' if upwards else 'b'}"] = [upper + offset if upwards else -offset, None, None]
        for (column, x), net in tracks.items():
            bus = buses[net]
            bus[1] = x if bus[1] is None else min(bus[1], x)
            bus[2] = x if bus[2] is None else max(bus[2], x)
            if upwards:
                box(MET4, x - TRACK_HALF, first_row_top, x + TRACK_HALF, bus[0] + VIA // 2 + 70)
            else:
                box(MET4, x - TRACK_HALF, bus[0] - VIA // 2 - 70, x + TRACK_HALF, reach[(column, x)])
            box(VIA3, x - VIA // 2, bus[0] - VIA // 2, x + VIA // 2, bus[0] + VIA // 2)
        for net, (y, low, high) in buses.items():
            if low is None:
                raise ValueError(f"{net} has no unit")
            left = low - VIA // 2 - 100 - PIN_LENGTH
            box(MET3, left, y - BUS_HALF, high + VIA // 2 + 100, y + BUS_HALF)
            box(MET3_PIN, left, y - BUS_HALF, left + PIN_LENGTH, y + BUS_HALF)
            shapes[MET3_LABEL].insert(db.Text(net, db.Trans(left + PIN_LENGTH // 2, y)))

    channel(top_tracks, True)
    channel(bottom_tracks, False)
    box(MET3_PIN, 0, 0, PLATE[0], PLATE[1])
    shapes[MET3_LABEL].insert(db.Text("vss", db.Trans(PLATE[0] // 2, PLATE[1] // 2)))

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    extent = top.dbbox()
    return extent.width(), extent.height()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=str(ROOT / "model/branches.csv"))
    parser.add_argument("--out", default=str(ROOT / "build/layout/warlet_caps.gds"))
    args = parser.parse_args(argv)
    branches = read_table(args.table)
    blocks = place(branches)
    width, height = draw(branches, blocks, args.out)
    units = sum(len(block.units) for block in blocks)
    print(f"{args.out}: {units} units, {width:.2f} x {height:.2f} um, {width * height * 1e-6:.4f} mm2")


if __name__ == "__main__":
    sys.exit(main())
