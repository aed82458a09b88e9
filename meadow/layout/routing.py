import dataclasses

from meadow.layout import guard, placement
from meadow.layout.common import SPINE_CLEAR, SUPPLIES
from meadow.layout.placement import ROW_END, ROW_START
from meadow.layout.transistors import BAR_HALF

# HOUSE RULES
TRACK_PITCH = 700
TRACK_HALF = 170
TRACK_MARGIN = 500
TRUNK_PITCH = 800
SPINE_SPACE = 140
SPINE_STEP = 50
SPINE_REACH = 5000
WELL_MARGIN = 600
CHANNEL_MIN = 1000
WELL_CHANNEL = 3500


@dataclasses.dataclass
class Track:
    net: str
    channel: int
    upper: bool
    xs: list
    y: int = 0


def route(ports, rows):
    terminals = [(index, row, element, terminal) for index, row in enumerate(rows)
                 for element in row.elements for terminal in element.terminals() if not placement.tied(row, element, terminal)]
    count = {}
    for *_, terminal in terminals:
        count[terminal.net] = count.get(terminal.net, 0) + 1
    # an inner node of a stack is met once and needs no wire
    wired = [item for item in terminals if count[item[3].net] > 1 or item[3].net in ports]

    # Gates are wired up into the lower half of the channel above their row and
    # diffusions down into the upper half of the one below, so no two drops in a
    # channel overlap and a channel never needs more than one track per net and half.
    tracks = {}
    for index, row, element, terminal in wired:
        channel = index + 1 if terminal.up else index
        key = (terminal.net, channel, not terminal.up)
        tracks.setdefault(key, Track(terminal.net, channel, not terminal.up, [])).xs.append(terminal.x)
    return wired, tracks


class Plan:
    def __init__(self, cell, ports, rows, signals=()):
        self.cell, self.ports, self.rows, self.signals = cell, ports, rows, signals
        self.wired, self.tracks = route(ports, rows)
        self.skip = set()
        self.stack()
        spines = self.spines()

        # Tracks that would only join their spine take no slot, provided the spines stay where they were.
        self.trunk_x = spines
        skip = {key for key, track in self.tracks.items() if self.bare(track)}
        if skip:
            self.skip = skip
            self.stack()
            if self.spines() != spines:
                self.skip = set()
                self.stack()

        per_net = {}
        for track in self.tracks.values():
            per_net.setdefault(track.net, []).append(track)
        supplies = {SUPPLIES[row.kind] for row in rows if row.tapped} | {guard.SUPPLY}
        self.trunked = sorted(net for net, found in per_net.items() if len(found) > 1 and net not in spines)
        self.trunked = sorted(set(self.trunked) | supplies)
        self.bus = len(self.trunked) * TRUNK_PITCH + ROW_START
        for row in rows:
            for element in row.elements:
                element.x += self.bus
            row.x0, row.x1 = self.bus, row.x1 + self.bus + ROW_END
        self.wired, self.tracks = route(ports, rows)
        self.trunk_x = {net: index * TRUNK_PITCH for index, net in enumerate(self.trunked)}
        self.trunk_x |= {net: x + self.bus for net, x in spines.items()}
        self.stack()

    def span(self, net):
        ys = [track.y for track in self.tracks.values() if track.net == net]
        ys += [row.tap_y for row in self.rows if row.tapped and SUPPLIES[row.kind] == net]
        if net == guard.SUPPLY and guard.guarded(self.rows):
            ys.append(self.ring()[1])
        return min(ys), max(ys)

    def bare(self, track):
        # a track whose drops all sit on the spine is left out, as its met3 would fall under the minimum area
        return set(track.xs) == {self.trunk_x.get(track.net)}

    def drops(self):
        index_of = {id(row): index for index, row in enumerate(self.rows)}
        found = []
        for _, row, element, terminal in self.wired:
            index = index_of[id(row)]
            channel = index + 1 if terminal.up else index
            track = self.tracks[terminal.net, channel, not terminal.up]
            y = row.y + terminal.y - (BAR_HALF - 130 if terminal.via == "bar" else 0)
            found.append((terminal, y, track))
        return found

    def spines(self):
        """Pick a local met2 spine for every signal or bias net that spans channels, clear of other met2."""
        per_net = {}
        for track in self.tracks.values():
            per_net.setdefault(track.net, []).append(track)
        walls = [(terminal.net, terminal.x, min(y, track.y) - 190, max(y, track.y) + 190) for terminal, y, track in self.drops()]
        bodies = []
        for row in self.rows:
            for element in row.elements:
                own = {}
                for terminal in element.terminals():
                    own.setdefault(terminal.net, set()).add(terminal.x)
                bodies.append((element.x - element.offset - element.width // 2, element.x - element.offset + element.width // 2,
                               row.y - element.low, row.y + element.half_height, own))
        nets = [net for net, found in per_net.items() if len(found) > 1 and net not in SUPPLIES.values()]
        nets.sort(key=lambda net: (net not in self.signals, -len(per_net[net]), net))
        found = {}
        for net in nets:
            tracks = per_net[net]
            low, high = min(track.y for track in tracks) - 250, max(track.y for track in tracks) + 250
            own = sorted({x for track in tracks for x in track.xs})
            grid = range((own[0] - SPINE_REACH) // SPINE_STEP * SPINE_STEP, own[-1] + SPINE_REACH, SPINE_STEP)

            def cost(x):
                return sum(max(0, min(track.xs) - x) + max(0, x - max(track.xs)) for track in tracks)

            def clear(x):
                for other, wall_x, bottom, top in walls:
                    if top + SPINE_SPACE <= low or high + SPINE_SPACE <= bottom:
                        continue
                    if other == net and wall_x == x:
                        continue
                    if abs(wall_x - x) < SPINE_CLEAR:
                        return False
                # a spine crosses a device or capacitor only on one of its own terminals
                for left, right, bottom, top, own in bodies:
                    if top <= low or high <= bottom or x + SPINE_SPACE <= left or right <= x - SPINE_SPACE:
                        continue
                    if x not in own.get(net, ()):
                        return False
                return True

            middle = own[len(own) // 2]
            for x in sorted({*own, *grid}, key=lambda x: (cost(x), abs(x - middle))):
                if x >= ROW_START // 2 and clear(x):
                    found[net] = x
                    walls.append((net, x, low, high))
                    break
        return found

    def stack(self):
        rows, channels = self.rows, len(self.rows) + 1
        halves = {(channel, upper): [track for key, track in self.tracks.items()
                                     if (track.channel, track.upper) == (channel, upper) and key not in self.skip]
                  for channel in range(channels) for upper in (False, True)}
        slots = {key: self.slots(found) for key, found in halves.items()}
        heights = []
        for channel in range(channels):
            below = rows[channel - 1] if channel > 0 else None
            above = rows[channel] if channel < len(rows) else None
            used = sum(len(slots[channel, upper]) for upper in (False, True))
            height = max(CHANNEL_MIN, used * TRACK_PITCH + 2 * TRACK_MARGIN)
            if below is None or above is None or below.group != above.group:
                height = max(height, guard.RING_CHANNEL)
            elif below.kind != above.kind:
                height = max(height, WELL_CHANNEL)
            heights.append(height)
        self.channels = []
        y = 0
        for channel in range(channels):
            bottom, top = y, y + heights[channel]
            for number, track in enumerate(slots[channel, False]):
                if track:
                    track.y = bottom + TRACK_MARGIN + number * TRACK_PITCH + TRACK_PITCH // 2
            for number, track in enumerate(slots[channel, True]):
                if track:
                    track.y = top - TRACK_MARGIN - number * TRACK_PITCH - TRACK_PITCH // 2
            for key in self.skip:
                if key[1] == channel:
                    track = self.tracks[key]
                    track.y = top - TRACK_MARGIN - TRACK_PITCH // 2 if track.upper else bottom + TRACK_MARGIN + TRACK_PITCH // 2
            self.channels.append((bottom, top))
            if channel < len(rows):
                rows[channel].y = top + rows[channel].below
                y = rows[channel].y + rows[channel].above
        self.height = y
        self.width = max(row.x1 for row in rows)

    def slots(self, tracks):
        # Signal tracks take the slots nearest their row, and a free slot parts a signal track from
        # the next track where the two run side by side.
        found = []
        for track in sorted(tracks, key=lambda track: (track.net not in self.signals, track.net)):
            last = found[-1] if found else None
            if last and last.net in self.signals and self.beside(track, last):
                found.append(None)
            found.append(track)
        return found

    def extent(self, track):
        # as drawn, out to the net's spine or trunk once that is known
        xs = list(track.xs)
        if track.net in getattr(self, "trunk_x", {}):
            xs.append(self.trunk_x[track.net])
        return min(xs), max(xs)

    def beside(self, track, other):
        (left, right), (other_left, other_right) = self.extent(track), self.extent(other)
        return left <= other_right + TRACK_PITCH and other_left <= right + TRACK_PITCH

    def ring(self):
        return guard.box(self)

    def wells(self):
        found, group = [], []
        for row in self.rows + [None]:
            if row is not None and row.kind == "pfet" and (not group or group[-1].group == row.group):
                group.append(row)
                continue
            if group:
                found.append((min(item.x0 for item in group) - WELL_MARGIN, group[0].y - group[0].below - WELL_MARGIN,
                              max(item.x1 for item in group) + WELL_MARGIN, group[-1].y + group[-1].above + WELL_MARGIN))
            group = [row] if row is not None and row.kind == "pfet" else []
        return found


