"""Channel router"""

import math
from dataclasses import dataclass, field

from codara.layout.geometry import rect, snap, stack, via

RISER_WIDTH = 0.34
RISER_SPACE = 0.3
TRACK_WIDTH = 0.37
TRACK_PITCH = 0.7
CHANNEL_MARGIN = 1.0
STEP = 0.05
EDGE = 0.2
TRACK_END = 0.3
SHARE_SPACE = 0.14


@dataclass
class Pin:
    net: str
    metal: str
    x0: float
    x1: float
    y: float
    above: bool
    owner: str = ""


@dataclass
class Riser:
    net: str
    x: float
    low: float
    high: float
    pin: Pin


@dataclass
class Channel:
    """Horizontal metal2 tracks, one a net, reached by metal3 risers from pins above and below."""
    bottom: float
    pins: list
    tracks: dict = field(default_factory=dict)
    risers: list = field(default_factory=list)
    margin: float = CHANNEL_MARGIN

    def order_tracks(self, first=(), last=()):
        # put the named nets at the ends and the rest by where they are served from
        counts = {}
        for pin in self.pins:
            below, above = counts.get(pin.net, (0, 0))
            counts[pin.net] = (below + (not pin.above), above + pin.above)
        fixed = [net for net in (*first, *last) if net in counts]
        middle = sorted((net for net in counts if net not in fixed), key=lambda net: (counts[net][1] / sum(counts[net]), net))
        nets = [net for net in first if net in counts] + middle + [net for net in last if net in counts]
        start = self.bottom + self.margin
        self.tracks = {net: snap(start + index * TRACK_PITCH) for index, net in enumerate(nets)}
        return self.tracks

    def pack_tracks(self, first=(), last=(), edge=()):
        """Tracks in the order of order_tracks, with nets whose tracks cannot meet sharing one.

        Each net takes the lowest track on which its reach keeps the metal2 spacing from every
        net already there. The reach runs from its leftmost to its rightmost possible riser, and
        for the nets in `edge` from the cell's left edge, where their ports are drawn.
        """
        order = list(self.order_tracks(first, last))
        reach = {}
        for pin in self.pins:
            low, high = pin.x0 + EDGE - TRACK_END, pin.x1 - EDGE + TRACK_END
            if pin.net in reach:
                low, high = min(low, reach[pin.net][0]), max(high, reach[pin.net][1])
            reach[pin.net] = (low, high)
        for net in edge:
            if net in reach:
                reach[net] = (-math.inf, reach[net][1])

        # fill the tracks from the bottom, in order
        taken = []
        index = {}
        for net in order:
            low, high = reach[net]
            for number, spans in enumerate(taken):
                if all(high + SHARE_SPACE <= start or end + SHARE_SPACE <= low for start, end in spans):
                    break
            else:
                number = len(taken)
                taken.append([])
            taken[number].append((low, high))
            index[net] = number
        start = self.bottom + self.margin
        self.tracks = {net: snap(start + index[net] * TRACK_PITCH) for net in order}
        return self.tracks

    @property
    def top(self):
        return snap(max(self.tracks.values()) + self.margin)

    def span(self, pin, track):
        half = RISER_WIDTH / 2
        return min(pin.y, track) - half, max(pin.y, track) + half

    def free(self, net, x, low, high):
        for riser in self.risers:
            if riser.low >= high + RISER_SPACE or low >= riser.high + RISER_SPACE:
                continue
            if riser.net == net and abs(riser.x - x) < 1e-6:
                continue
            if abs(riser.x - x) < RISER_WIDTH + RISER_SPACE - 1e-6:
                return False
        return True

    def assign(self):
        # narrow pins first, each at the leftmost free position
        for pin in sorted(self.pins, key=lambda pin: (pin.x1 - pin.x0, pin.x0)):
            track = self.tracks[pin.net]
            low, high = self.span(pin, track)
            count = int((pin.x1 - pin.x0 - 2 * EDGE) / STEP + 1e-6)
            places = [snap(pin.x0 + EDGE + index * STEP) for index in range(count + 1)]
            place = next((x for x in places if self.free(pin.net, x, low, high)), None)
            if place is None:
                raise RuntimeError(f"no room for a riser of {pin.net} from {pin.owner} at x {pin.x0}..{pin.x1}")
            self.risers.append(Riser(pin.net, place, low, high, pin))
        return self.risers

    def draw(self, cell, pairs=()):
        spans = {}
        for net in self.tracks:
            xs = [riser.x for riser in self.risers if riser.net == net]
            spans[net] = (min(xs) - TRACK_END, max(xs) + TRACK_END)

        # give both nets of a differential pair the same track length, so they load alike
        for first, second in pairs:
            if first in spans and second in spans:
                common = (min(spans[first][0], spans[second][0]), max(spans[first][1], spans[second][1]))
                spans[first] = spans[second] = common

        for net, y in self.tracks.items():
            left, right = spans[net]
            rect(cell, "met2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

        for riser in self.risers:
            pin = riser.pin
            rect(cell, "met3", riser.x - RISER_WIDTH / 2, riser.low, riser.x + RISER_WIDTH / 2, riser.high)
            via(cell, "via2", riser.x, self.tracks[riser.net], pads=False)
            if pin.metal == "met1":
                stack(cell, riser.x, pin.y, "met1", "met3")
            else:
                via(cell, "via2", riser.x, pin.y, pads=False)
