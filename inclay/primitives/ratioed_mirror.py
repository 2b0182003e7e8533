# Ratioed current mirror
import itertools
import math
from dataclasses import dataclass

from .. import netlist, tech
from ..cell import Cell, Mirror, Port, Ring
from ..magic import Script
from . import _ring
from .common_centroid_pair import PAD_HIGH, PAD_LOW, STRIP_HALF, STUB, TRACK, _origin_offset
from .nwell_ring import nwell_ring
from .ptap_ring import ptap_ring

# Pattern search bounds
MAX_ROWS = 16
MAX_COLUMNS = 16

# Placement (um)
UNIT_GAP = 0.6                   # outer strip to outer strip of neighbouring units
TRACK_PITCH = 0.6
GATE_TRACK = 1.0                 # gate track above the top of the diffusion
ROW_GAP = 0.28                   # met1 between the gate stubs of one row and the tracks of the next
STRAP = 0.4                      # met3 strap width
STRAP_PITCH = 1.0
RING_CLEARANCE = 0.5             # array met1 and diffusion to the inner ring
WELL_TO_PTAP = 0.5               # n-well edge to the p-tap ring
GATE_PAD_DROP = 0.03
STUB_END = tech.VIA1_DRAWN / 2 + tech.RULES["via.5a"] - tech.RULES["via.4a"]

# Below this length the generator alternates the gate contacts of a multi-finger device
# between top and bottom, which the top gate bar cannot reach.
INTERLEAVED_GATE_L = 0.26

SUPPLY = {"sky130_fd_pr__nfet_01v8": "vss", "sky130_fd_pr__pfet_01v8": "vdd"}


@dataclass
class Unit(netlist.Device):
    """One generator device of nf fingers, with the kit symbol's junction areas."""
    nf: int = 1

    def line(self):
        finger = self.w / self.nf
        drains = (self.nf + 1) // 2
        sources = (self.nf + 2) // 2
        geometry = (f"ad={drains * finger * netlist.DIFFUSION:.6g} as={sources * finger * netlist.DIFFUSION:.6g} "
                    f"pd={2 * drains * (finger + netlist.DIFFUSION):.6g} ps={2 * sources * (finger + netlist.DIFFUSION):.6g}")
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"w={netlist.fmt(self.w)} l={netlist.fmt(self.l)} nf={self.nf} {geometry}")


def coordinates(rows, columns):
    """Positions with their doubled offsets from the grid centre, nearest first."""
    cells = [(row, column, 2 * column - (columns - 1), 2 * row - (rows - 1))
             for row in range(rows) for column in range(columns)]
    return sorted(cells, key=lambda cell: (cell[2] ** 2 + cell[3] ** 2, cell[0], cell[1]))


def _place(rows, columns, counts, triples_first):
    """Assign grid positions to groups so that every group's positions sum to zero.

    Group 0 is the reference. Even parts of a group are pairs mirrored through the
    centre, an odd group takes the centre or a triple whose offsets sum to zero.
    Returns {(row, column): group} or None.
    """
    cells = coordinates(rows, columns)
    offset = {(row, column): (x, y) for row, column, x, y in cells}
    mirror = {(row, column): (rows - 1 - row, columns - 1 - column) for row, column, _, _ in cells}
    order = [(row, column) for row, column, _, _ in cells]
    centre = (rows // 2, columns // 2) if rows % 2 and columns % 2 else None
    free = set(order)
    need = list(counts)
    assigned = {}

    def take(position, group):
        free.discard(position)
        assigned[position] = group
        need[group] -= 1

    def pairs():
        return [position for position in order if position in free and position < mirror[position]]

    # reference at the centre
    if need[0] % 2:
        if centre is None:
            return None
        take(centre, 0)
    for position in pairs()[:need[0] // 2]:
        take(position, 0)
        take(mirror[position], 0)
    if need[0]:
        return None

    # an odd output on a free centre
    odd = [group for group in range(1, len(counts)) if need[group] % 2]
    if odd and centre in free:
        take(centre, odd.pop(0))

    def triples():
        while odd:
            group = odd[0]
            candidates = [position for position in order if position in free and position != centre]
            best = None
            for triple in itertools.combinations(candidates[:40], 3):
                if any(mirror[position] in triple for position in triple):
                    continue
                if any(sum(offset[position][axis] for position in triple) for axis in (0, 1)):
                    continue
                cost = sum(offset[p][0] ** 2 + offset[p][1] ** 2 for p in triple)
                if best is None or cost < best[0]:
                    best = (cost, triple)
            if best is None or need[group] < 3:
                return False
            for position in best[1]:
                take(position, group)
            odd.remove(group)

            # the mirrored triple also sums to zero: another odd output or dummies
            if odd and need[odd[0]] >= 3:
                partner = odd.pop(0)
                for position in best[1]:
                    take(mirror[position], partner)
            else:
                for position in best[1]:
                    free.discard(mirror[position])
        return True

    if triples_first and not triples():
        return None

    # pairs, nearest first, to the output that lacks the largest share
    quota = [0] + [need[group] // 2 - (1 if group in odd else 0) for group in range(1, len(counts))]
    for position in pairs():
        waiting = [group for group in range(1, len(counts)) if quota[group] > 0]
        if not waiting:
            break
        group = max(waiting, key=lambda g: (quota[g] / counts[g], -g))
        quota[group] -= 1
        take(position, group)
        take(mirror[position], group)

    if not triples_first and not triples():
        return None
    if any(need):
        return None
    return assigned


def pattern(rows, reference, outputs, max_columns=MAX_COLUMNS):
    """Grid of group numbers (0 the reference, 1.. the outputs, None a dummy),
    the narrowest in which every output's centroid is the reference's."""
    counts = [reference] + list(outputs)
    total = sum(counts)
    for columns in range(max(1, math.ceil(total / rows)), max_columns + 1):
        for triples_first in (False, True):
            assigned = _place(rows, columns, counts, triples_first)
            if assigned is not None:
                return [[assigned.get((row, column)) for column in range(columns)] for row in range(rows)]
    return None


def centroids(grid):
    """Centroid of each group in grid steps from the grid centre, by group number."""
    sums = {}
    for row, line in enumerate(grid):
        for column, group in enumerate(line):
            if group is None:
                continue
            x = column - (len(line) - 1) / 2
            y = row - (len(grid) - 1) / 2
            total = sums.setdefault(group, [0.0, 0.0, 0])
            total[0] += x
            total[1] += y
            total[2] += 1
    return {group: (x / count, y / count) for group, (x, y, count) in sums.items()}


def given_pattern(order, rows, names, counts):
    """Grid of group numbers from rows of drain names (None a dummy), refused
    unless it holds every group's units with every centroid on the reference's."""
    if not isinstance(order, (list, tuple)) or len(order) != rows:
        raise ValueError(f"order: {order!r} is not a list of {rows} rows")
    widths = {len(line) if isinstance(line, (list, tuple)) else None for line in order}
    if None in widths or len(widths) != 1 or not 0 < widths.pop() <= MAX_COLUMNS:
        raise ValueError(f"order: rows must be lists of equal length from 1 to {MAX_COLUMNS} positions")
    grid = []
    for line in order:
        unknown = [entry for entry in line if entry is not None and entry not in names]
        if unknown:
            raise ValueError(f"order: {unknown[0]!r} is not one of {', '.join(names)} or None")
        grid.append([None if entry is None else names.index(entry) for entry in line])
    found = [sum(line.count(group) for line in grid) for group in range(len(names))]
    if found != list(counts):
        raise ValueError(f"order: holds {', '.join(f'{n} {c}' for n, c in zip(names, found))} units, "
                         f"not {', '.join(f'{n} {c}' for n, c in zip(names, counts))}")
    middle = centroids(grid)
    for group in range(1, len(names)):
        if any(abs(middle[group][axis] - middle[0][axis]) > 1e-9 for axis in (0, 1)):
            raise ValueError(f"order: the centroid of {names[group]} is not on the centroid of {names[0]}")
    return grid


def port_name(text):
    return isinstance(text, str) and text.isidentifier() and text.lower() == text


def check(device, w, l, nf, reference, outputs, rows, kit, reference_net="ref", output_source=None, dummy_length=None,
          reference_source=None, reference_drain=None, order=None):
    tech.check_kit(kit)
    if device not in tech.MOSFETS:
        raise ValueError(f"device: {device!r} is not one of {', '.join(tech.MOSFETS)}")
    limits = tech.MOSFETS[device]
    if not isinstance(nf, int) or nf < 1 or (nf > 1 and nf % 2):
        raise ValueError(f"nf: {nf!r} must be a whole number, 1 or even, so that a unit has its source strips at both ends")
    if l < limits["l_min"] - 1e-9:
        raise ValueError(f"l: {l} um is under the least channel length {limits['l_min']} um (poly.1a)")
    if nf > 1 and l < INTERLEAVED_GATE_L - 1e-9:
        raise ValueError(f"l: {l} um with nf = {nf} is under {INTERLEAVED_GATE_L} um, where the generator "
                         "alternates the gate contacts of the fingers")
    if not tech.on_grid(l / 2):
        raise ValueError(f"l: {l} um must be a multiple of {2 * tech.GRID} um so that the gate centre is on grid")
    finger = w / nf
    if finger < limits["w_min"] - 1e-9:
        raise ValueError(f"w: {w} um in {nf} fingers gives {finger:.4g} um per finger, under the least width "
                         f"{limits['w_min']} um (difftap.2)")
    if finger > tech.W_UNIT_MAX + 1e-9:
        raise ValueError(f"w: {w} um in {nf} fingers gives {finger:.4g} um per finger, over the widest model bin "
                         f"{tech.W_UNIT_MAX} um")
    if not tech.on_grid(finger / 2):
        raise ValueError(f"w: {w} um in {nf} fingers gives {finger:.6g} um per finger, which is not a multiple "
                         f"of {2 * tech.GRID} um")
    if dummy_length is not None:
        if not isinstance(dummy_length, (int, float)) or isinstance(dummy_length, bool):
            raise ValueError(f"dummy_length: {dummy_length!r} is not a length in um")
        if dummy_length < limits["l_min"] - 1e-9:
            raise ValueError(f"dummy_length: {dummy_length} um is under the least channel length "
                             f"{limits['l_min']} um (poly.1a)")
        if not tech.on_grid(dummy_length / 2):
            raise ValueError(f"dummy_length: {dummy_length} um must be a multiple of {2 * tech.GRID} um so that "
                             "the gate centre is on grid")
    if not isinstance(reference, int) or reference < 1:
        raise ValueError(f"reference: {reference!r} units, at least 1")
    supplies = {"vss", "vdd"}
    if not port_name(reference_net) or reference_net in supplies:
        raise ValueError(f"reference_net: {reference_net!r} is not a lower-case port name other than vss and vdd")
    if not outputs:
        raise ValueError("outputs: a mirror needs at least one output")
    names = [output for output, _ in outputs]
    if reference_net in names:
        raise ValueError(f"outputs: {reference_net!r} names an output and the reference_net as well")
    taken = {reference_net} | supplies
    if reference_drain is not None:
        if not port_name(reference_drain) or reference_drain in taken or reference_drain in names:
            raise ValueError(f"reference_drain: {reference_drain!r} is not a free lower-case port name "
                             f"({', '.join(sorted(taken | set(names)))} are taken)")
        taken.add(reference_drain)
    supply = SUPPLY[device]
    if isinstance(output_source, dict):
        unknown = sorted(set(output_source) - set(names))
        if unknown:
            raise ValueError(f"output_source: {', '.join(map(repr, unknown))} is not an output")
        sources = list(output_source.values())
    else:
        sources = [] if output_source is None else [output_source]
    if reference_source is not None:
        sources.append(reference_source)
    for net in dict.fromkeys(sources):
        # only a dict may put an output's source on the supply, beside others that are not
        if net == supply and isinstance(output_source, dict) and net in output_source.values():
            continue
        if net in names:
            raise ValueError(f"output_source: {net!r} names one of the outputs as well")
        if not port_name(net) or net in taken:
            raise ValueError(f"output_source: {net!r} is not a free lower-case port name "
                             f"({', '.join(sorted(taken | set(names)))} are taken)")
        taken.add(net)
    for output, count in outputs:
        if not port_name(output) or output in taken:
            raise ValueError(f"outputs: {output!r} is not a free lower-case port name "
                             f"({', '.join(sorted(taken))} are taken)")
        if names.count(output) > 1:
            raise ValueError(f"outputs: {output!r} is named twice")
        if not isinstance(count, int) or count < 1:
            raise ValueError(f"outputs: {output} has {count!r} units, at least 1")
    total = reference + sum(count for _, count in outputs)
    if not isinstance(rows, int) or rows < 1 or rows > MAX_ROWS:
        raise ValueError(f"rows: {rows} must be from 1 to {MAX_ROWS}")
    if rows > total:
        raise ValueError(f"rows: {rows} rows for {total} units would leave a row without a unit")
    if order is not None:
        return tech.snap(finger), given_pattern(order, rows, [reference_drain or reference_net] + names,
                                                 [reference] + [count for _, count in outputs])
    grid = pattern(rows, reference, [count for _, count in outputs])
    if grid is None:
        raise ValueError(f"rows: no pattern of {rows} rows and at most {MAX_COLUMNS} columns puts every output's "
                         f"centroid on the reference's for {reference} reference and "
                         f"{', '.join(str(count) for _, count in outputs)} output units")
    return tech.snap(finger), grid


def ratioed_mirror(name, device, w, l, nf, reference, outputs, rows, kit="sky130A",
                   reference_net="ref", output_source=None, dummy_length=None, reference_source=None,
                   reference_drain=None, order=None):
    """Current mirror of w/l units (nf fingers each) in a common-centroid grid.

    outputs is a list of (port, units). Every gate is on reference_net, the
    reference's drain; each output has its own drain port. The outputs'
    sources are on output_source where it is given, either one net for all or
    a dict from output to net, and on the supply otherwise; the reference's
    source is on reference_source, by default the supply. A cascode row is
    such a mirror whose reference is its bias diode and whose outputs each have
    their own source. The end dummies are one finger of dummy_length (by
    default l). An nfet mirror sits in a p-tap ring on vss; a pfet mirror in
    an n-well ring on vdd inside a p-tap ring on vss.

    reference_drain gives the reference units a drain port of their own, so
    that no unit is a diode and reference_net is a plain gate pin. order
    replaces the searched pattern by rows of drain names, bottom row first,
    with None for a dummy.
    """
    finger, grid = check(device, w, l, nf, reference, outputs, rows, kit, reference_net, output_source, dummy_length,
                         reference_source, reference_drain, order)
    pfet = tech.MOSFETS[device]["well"] == "nwell"
    supply = SUPPLY[device]
    gate = reference_net
    groups = [reference_drain or gate] + [output for output, _ in outputs]
    drains = [net for net in groups if net != gate]
    if isinstance(output_source, dict):
        sources = [output_source.get(output, supply) for output in groups[1:]]
    else:
        sources = [output_source or supply] * len(outputs)
    sources = [reference_source or supply] + sources
    separate = [net for net in dict.fromkeys(sources) if net != supply]
    ports_order = [gate] + drains + separate + [supply] + (["vss"] if pfet else [])
    end_length = l if dummy_length is None else dummy_length
    script = Script()

    # strip offsets of a unit and of the one-finger end dummy, from the unit centre
    pitch = l + 2 * tech.GEN_GATE_TO_DIFFCONT
    end_pitch = end_length + 2 * tech.GEN_GATE_TO_DIFFCONT
    if nf == 1:
        strips = [-pitch / 2, pitch / 2]
        roles = ["drain", "source"]
    else:
        strips = [(index - nf / 2) * pitch for index in range(nf + 1)]
        roles = ["source" if index % 2 == 0 else "drain" for index in range(nf + 1)]
    gates = [(strips[index] + strips[index + 1]) / 2 for index in range(len(strips) - 1)]
    span = strips[-1] - strips[0]
    column_pitch = tech.snap(span + UNIT_GAP)
    dummy_step = span / 2 + UNIT_GAP + end_pitch / 2
    one_finger_ends = nf > 1 or end_length != l

    # rows of tracks: the gate above, drains, the outputs' sources and the supply below
    half_w = finger / 2
    below = drains + separate + [supply]
    track_y = {gate: half_w + GATE_TRACK}
    for index, net in enumerate(below):
        track_y[net] = -half_w - TRACK_PITCH * (index + 1)
    row_pitch = tech.snap(finger + GATE_TRACK + TRACK_PITCH * len(below) + 2 * STUB_END + ROW_GAP)
    columns = len(grid[0])
    offset = tech.snap(_origin_offset())

    # array extent in met1 and diffusion
    x_first, x_last = 0.0, (columns - 1) * column_pitch
    reach = dummy_step + end_pitch / 2 + STUB / 2
    y_top = (rows - 1) * row_pitch
    array = (x_first - reach, track_y[below[-1]] - STUB_END, x_last + reach, y_top + track_y[gate] + STUB_END)
    centre_x = (x_first + x_last) / 2

    # rings
    hole = tuple(tech.snap(v) for v in (array[0] - RING_CLEARANCE, array[1] - RING_CLEARANCE,
                                         array[2] + RING_CLEARANCE, array[3] + RING_CLEARANCE))
    width = _ring.MIN_WIDTH
    subcells = []
    if pfet:
        inner = nwell_ring(f"{name}_nwell_ring", hole, width)
        margin = tech.RULES["difftap.10"]
        well = (hole[0] - width - margin, hole[1] - width - margin, hole[2] + width + margin, hole[3] + width + margin)
        phole = tuple(tech.snap(v) for v in (well[0] - WELL_TO_PTAP, well[1] - WELL_TO_PTAP,
                                              well[2] + WELL_TO_PTAP, well[3] + WELL_TO_PTAP))
        outer = ptap_ring(f"{name}_ptap_ring", phole, width)
        subcells = [inner, outer]
        rings = [Ring("nwell_ring", "ntap", "pfet_gates"), Ring("ptap_ring", "ptap", "nwell")]
        script.comment("n-well over the array")
        script.paint("nwell", well)
    else:
        outer = ptap_ring(f"{name}_ptap_ring", hole, width)
        phole = hole
        subcells = [outer]
        rings = [Ring("ptap_ring", "ptap", "nfet_gates")]
    bbox = outer.bbox

    # met3 straps over the array: the gate in the middle, the drains to either side
    straps = [gate]
    for index, net in enumerate(drains):
        straps = straps + [net] if index % 2 == 0 else [net] + straps
    straps += separate
    if pfet:
        straps.append(supply)
    strap_x = {net: centre_x + (index - (len(straps) - 1) / 2) * STRAP_PITCH for index, net in enumerate(straps)}
    if min(strap_x.values()) - STRAP / 2 < array[0] or max(strap_x.values()) + STRAP / 2 > array[2]:
        raise ValueError(f"outputs: {len(straps)} met3 straps at a {STRAP_PITCH} um pitch are wider than the "
                         f"{array[2] - array[0]:.2f} um array")

    script.comment("units")
    script.make_device("unit", device, w=finger, l=l, nf=nf, m=1, guard=0, topc=1, botc=0)
    if one_finger_ends:
        script.make_device("dummy", device, w=finger, l=end_length, nf=1, m=1, guard=0, topc=1, botc=0)
    devices = []
    dummies = 0
    body = supply
    for row, line in enumerate(grid):
        y = row * row_pitch
        reached = {net: [] for net in track_y}
        placements = [(x_first - dummy_step, None, True)]
        placements += [(x_first + column * column_pitch, group, False) for column, group in enumerate(line)]
        placements.append((x_last + dummy_step, None, True))
        for column, (x, group, end) in enumerate(placements):
            dummy = group is None
            instance = f"{'d' if dummy else groups[group]}_r{row}c{column}"
            one_finger = end and one_finger_ends
            script.place_device("dummy" if one_finger else "unit", instance, x, y + offset)
            unit_pitch = end_pitch if one_finger else pitch
            unit_strips = [-unit_pitch / 2, unit_pitch / 2] if one_finger else strips
            unit_roles = ["drain", "source"] if one_finger else roles
            unit_gates = [0.0] if one_finger else gates

            # nets of the gate and the strips
            if dummy:
                gate_net, drain_net, source_net = supply, supply, supply
            else:
                gate_net, drain_net = gate, groups[group]
                source_net = sources[group]
            nets = [drain_net if role == "drain" else source_net for role in unit_roles]

            # Run the gate bar over the generator's whole pad, which sits 0.02 um
            # lower at long L than at short L.
            pad = (y + half_w + PAD_LOW - GATE_PAD_DROP, y + half_w + PAD_HIGH)
            left, right = x + unit_gates[0], x + unit_gates[-1]
            if right > left:
                script.paint("met1", (left, pad[0], right, pad[1]))

            # The diode and the dummies tie their gate to a strip. Fill from
            # the strip to the centres of the gates beside it, which leaves no
            # notch between the strip's top and the pads.
            ties = []
            if dummy:
                ties = [unit_strips[0]]
            elif drain_net == gate:
                ties = [s for s, role in zip(unit_strips, unit_roles) if role == "drain"]
            for tie in ties:
                beside = [centre for centre in unit_gates if abs(abs(centre - tie) - unit_pitch / 2) < 1e-6]
                clear = unit_pitch - STRIP_HALF - tech.RULES["m1.2"]
                low = max(min(beside + [tie - STRIP_HALF]), tie - clear)
                high = min(max(beside + [tie + STRIP_HALF]), tie + clear)
                script.paint("met1", (x + low, y + half_w - 0.1, x + high, pad[1]))

            # gate stub up to the gate track
            if not dummy:
                script.paint("met1", (x - STUB / 2, pad[0], x + STUB / 2, y + track_y[gate] + STUB_END))
                script.via1(x, y + track_y[gate])
                reached[gate].append(x)

            # strips down to their tracks at the strips' own width
            for strip, net in zip(unit_strips, nets):
                if net == gate:
                    continue
                sx = x + strip
                script.paint("met1", (sx - STRIP_HALF, y + track_y[net] - STUB_END, sx + STRIP_HALF, y - half_w + 0.1))
                script.via1(sx, y + track_y[net])
                reached[net].append(sx)

            # netlist
            if dummy:
                dummies += 1
                devices.append(Unit(instance, device, supply, supply, supply, body,
                                    finger * (1 if one_finger else nf), end_length if one_finger else l,
                                    1 if one_finger else nf))
            else:
                devices.append(Unit(instance, device, drain_net, gate, source_net, body, finger * nf, l, nf))

        script.comment(f"row {row} tracks")
        for net, xs in reached.items():
            if net == supply:
                continue
            if not xs:
                continue
            span_x = xs + ([strap_x[net]] if net in strap_x else [])
            low, high = min(span_x) - TRACK / 2 - 0.2, max(span_x) + TRACK / 2 + 0.2
            script.paint("met2", (low, y + track_y[net] - TRACK / 2, high, y + track_y[net] + TRACK / 2))
            script.via2(strap_x[net], y + track_y[net])

        # supply track out over the inner ring on both sides
        ring_mid = (hole[0] - width / 2, hole[2] + width / 2)
        source_y = y + track_y[supply]
        script.paint("met2", (ring_mid[0] - 0.2, source_y - TRACK / 2, ring_mid[1] + 0.2, source_y + TRACK / 2))
        for ring_x in ring_mid:
            script.via1(ring_x, source_y)
        if supply in strap_x:
            script.via2(strap_x[supply], source_y)

        # A tap under every supply track keeps each diffusion within 15 um of
        # a tap (LU.2, LU.3) however wide the array. Its met1 joins the supply
        # stubs' via pads, and no other net's stub reaches this low.
        tap, contact = ("ntap", "ntap_contact") if pfet else ("ptap", "ptap_contact")
        strip = (array[0], source_y - _ring.MIN_WIDTH / 2, array[2], source_y + _ring.MIN_WIDTH / 2)
        script.paint(tap, strip)
        script.paint("li", strip)
        script.paint("met1", strip)
        cut = (strip[0] + _ring.CORNER_GAP, source_y - _ring.CONTACT / 2,
               strip[2] - _ring.CORNER_GAP, source_y + _ring.CONTACT / 2)
        for square in _ring.cuts(cut):
            script.paint(contact, square)
            script.paint("mcon", square)

    script.comment("met3 straps to the top edge")
    ports = []
    for net, x in strap_x.items():
        script.paint("met3", (x - STRAP / 2, array[1], x + STRAP / 2, bbox[3]))
        ports.append(Port(net, "met3", (x - STRAP / 2, bbox[3] - 1.0, x + STRAP / 2, bbox[3])))

    script.comment("rings")
    for cell in subcells:
        script.place_cell(cell.name, cell.name[len(name) + 1:])
    vss_pin = _ring.corner_pin(phole, width)
    script.paint("met1", vss_pin)
    ports.append(Port("vss", "met1", vss_pin))

    script.comment("pins")
    script.pins(ports, ports_order)

    ratio = ":".join(str(count) for count in [reference] + [count for _, count in outputs])
    text = netlist.subckt(name, ports_order, devices,
                          title=f"{name}: {ratio} mirror of {netlist.fmt(finger * nf)}/{netlist.fmt(l)} units, nf = {nf}")
    return Cell(
        name=name,
        tcl=script,
        netlist=text,
        ports=ports,
        bbox=bbox,
        subcells=subcells,
        rings=rings,
        mirrors=[Mirror(name, device, groups[0], groups[1:])],
        dummies=dummies,
    )
