# Channel routing between rows of units
from dataclasses import dataclass, field

# Channels are numbered from 0 above the top row down to one per row below
# the bottom row, and TOP is the array's top edge, where the pins are. A net
# enters a channel by a met1 jog from each pad onto a met2 track, and met3
# verticals over the rows join its channels and carry pins to the top edge.
# Columns are whole unit pitches.
TOP = -1


class RouteError(ValueError):
    pass


@dataclass(frozen=True)
class Terminal:
    """A pad that faces channel, reached from the row above it (above=True) or below it."""
    channel: int
    column: int
    above: bool


@dataclass
class Net:
    name: str
    terminals: list
    pin: bool = False


@dataclass
class Vertical:
    net: str
    column: int
    top: int
    bottom: int
    channels: list


@dataclass
class Wire:
    """One net's share of a channel: its jogs, its via2 columns and the track that joins them."""
    net: str
    jogs: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    track: int = None

    @property
    def span(self):
        columns = [terminal.column for terminal in self.jogs] + self.vias
        return min(columns), max(columns)

    @property
    def bar(self):
        """A straight link between two pads in one column, drawn as one met1 bar with no track."""
        return (not self.vias and len(self.jogs) == 2 and self.jogs[0].column == self.jogs[1].column
                and self.jogs[0].above != self.jogs[1].above)


@dataclass
class Plan:
    verticals: list
    channels: dict

    def tracks(self, channel):
        wires = self.channels.get(channel, [])
        return 1 + max((wire.track for wire in wires if wire.track is not None), default=-1)


def overlap(first, second):
    """Whether two verticals' channel spans share or touch a channel."""
    return not (first[1] < second[0] or second[1] < first[0])


def place_verticals(requests, columns):
    """Give each vertical a column of its own wherever spans meet, the longest first.

    A vertical prefers the columns of its lowest terminals, so that the long
    runs to the top edge start straight above their pads.
    """
    taken = {column: [] for column in columns}
    placed = []
    for net, top, bottom, preferred in sorted(requests, key=lambda item: (item[1] - item[2], item[0])):
        middle = sum(preferred) / len(preferred)
        order = list(dict.fromkeys(preferred)) + sorted(columns, key=lambda column: (abs(column - middle), column))
        for column in order:
            if column in taken and not any(overlap((top, bottom), span) for span in taken[column]):
                taken[column].append((top, bottom))
                placed.append((net, column, top, bottom))
                break
        else:
            raise RouteError(f"no free column for the vertical of {net} from channel {top} to {bottom}")
    return placed


def assign_tracks(channel, wires):
    """Left-edge track assignment under the constraint that a jog from above
    reaches its track before a jog from below in the same column."""
    wires = [wire for wire in wires if not wire.bar]
    above_of = {wire.net: set() for wire in wires}
    by_column = {}
    for wire in wires:
        for terminal in wire.jogs:
            by_column.setdefault(terminal.column, {})[terminal.above] = wire.net
    for sides in by_column.values():
        if True in sides and False in sides and sides[True] != sides[False]:
            above_of[sides[False]].add(sides[True])

    pending = {wire.net: wire for wire in wires}
    track = 0
    while pending:
        ready = [wire for wire in pending.values() if not above_of[wire.net] & set(pending)]
        if not ready:
            raise RouteError(f"channel {channel}: jogs of {', '.join(sorted(pending))} cross in a cycle")
        end = None
        for wire in sorted(ready, key=lambda wire: (wire.span[0], wire.net)):
            if end is None or wire.span[0] > end:
                wire.track = track
                end = wire.span[1]
                del pending[wire.net]
        track += 1


def plan(nets, columns):
    """Verticals and channel tracks for nets, with met3 columns chosen from columns."""
    requests = []
    for net in nets:
        if not net.terminals:
            raise RouteError(f"net {net.name} has no terminal")
        touched = sorted({terminal.channel for terminal in net.terminals})
        top = TOP if net.pin else touched[0]
        bottom = touched[-1]
        if top != bottom:
            lowest = [terminal.column for terminal in net.terminals if terminal.channel == bottom]
            others = [terminal.column for terminal in net.terminals if terminal.channel != bottom]
            requests.append((net.name, top, bottom, lowest + others))

    verticals = []
    vertical_of = {}
    for name, column, top, bottom in place_verticals(requests, columns):
        touched = sorted({terminal.channel for net in nets if net.name == name for terminal in net.terminals})
        verticals.append(Vertical(name, column, top, bottom, touched))
        vertical_of[name] = verticals[-1]

    # collect each net's jogs and via2 columns by channel
    channels = {}
    for net in nets:
        wires = {}
        for terminal in net.terminals:
            wires.setdefault(terminal.channel, Wire(net.name)).jogs.append(terminal)
        vertical = vertical_of.get(net.name)
        for channel, wire in wires.items():
            if vertical is not None:
                wire.vias.append(vertical.column)
            channels.setdefault(channel, []).append(wire)

    for channel, wires in channels.items():
        assign_tracks(channel, wires)
    return Plan(verticals, channels)
