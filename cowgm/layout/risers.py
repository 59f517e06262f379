"""Routing between the parts of ptat_bias: every pin rises in met3 to its net's met4 bus.

The buses lie side by side over the pfet array, where met4 is free, and the array's
own met3 columns meet them there. A pin is a stretch of met1 or met2 that a via stack
may sit anywhere along. Risers only run vertically and buses only horizontally, so a
riser keeps clear of every riser and column that it runs beside, of its own net too.
"""

from dataclasses import dataclass

from cowgm import CowgmError
from cowgm.layout.wiring import box

GRID = 5
RISER_WIDTH = 400
RISER_PITCH = RISER_WIDTH + 300
BUS_WIDTH = 400
BUS_PITCH = 800
SHORTEST_BUS = 2000
SHORTEST_RISER = 700       # met3's area rule over the riser's width
VIA = {"via1": 150, "via2": 200, "via3": 200}
MET1_PAD = (320, 260)      # along and across a horizontal pin
MET2_PAD = 370
MET2_SPACING = 140


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str     # "met1" or "met2", where the stack starts
    y: int
    low: int       # the stack's middle may sit anywhere from low to high
    high: int
    where: str


class NoRoom(CowgmError):
    """A riser or column that found no room, which a looser floorplan may give."""


class Crowded(Exception):
    def __init__(self, pin):
        super().__init__(pin.where)
        self.pin = pin


@dataclass
class Span:
    net: str
    x: int
    bottom: int
    top: int


class Router:
    def __init__(self, wiring, met2_shapes):
        """met2_shapes: [(net, box)] of the parts' own met2, which stacks keep clear of."""
        self.wiring = wiring
        self.columns = {}
        self.spans = []
        self.met2 = list(met2_shapes)
        self.landings = {}
        self.placed = []

    def choose_columns(self, nets, left, right, bottom, top):
        """An x for a met3 column of each net from bottom to top, spread evenly where the risers leave room."""
        step = (right - left) // len(nets)
        for index, net in enumerate(nets):
            preferred = left + step // 2 + index * step
            x = nearest_free(self.blocked(bottom, top), preferred, left, right)
            if x is None:
                raise NoRoom(f"no room for the met3 column of {net} over the pfet array")
            self.columns[net] = (x, bottom, top)
            self.spans.append(Span(net, x, bottom, top))
        return {net: x for net, (x, *_) in self.columns.items()}

    def blocked(self, bottom, top):
        """Open x intervals that a riser from bottom to top must keep its middle out of.

        Risers of one net keep the pitch as well: two of them closer than that leave a met3
        gap under the spacing rule, or put their via3s on one bus too near each other."""
        return [(span.x - RISER_PITCH, span.x + RISER_PITCH) for span in self.spans
                if span.bottom < top + RISER_PITCH and span.top > bottom - RISER_PITCH]

    def met2_blocked(self, net, y):
        reach = MET2_PAD // 2 + MET2_SPACING
        return [(shape.left - reach, shape.right + reach) for other, shape in self.met2
                if other != net and shape.bottom < y + reach and shape.top > y - reach]

    def place(self, pin, bus_y):
        """Finds a free x for one pin's stack and riser and keeps it for drawing; refuses a pin with no room."""
        bottom, top = min(pin.y, bus_y) - RISER_WIDTH // 2, max(pin.y, bus_y) + RISER_WIDTH // 2
        if top - bottom < SHORTEST_RISER:
            bottom = (bottom + top - SHORTEST_RISER) // 2 // GRID * GRID
            top = bottom + SHORTEST_RISER
        intervals = self.blocked(bottom, top) + self.met2_blocked(pin.net, pin.y)
        x = nearest_free(intervals, (pin.low + pin.high) // 2, pin.low, pin.high)
        if x is None:
            raise Crowded(pin)
        self.spans.append(Span(pin.net, x, bottom, top))
        self.met2.append((pin.net, box(x - MET2_PAD // 2, pin.y - MET2_PAD // 2, x + MET2_PAD // 2,
                                       pin.y + MET2_PAD // 2)))
        self.landings.setdefault(pin.net, []).append(x)
        self.placed.append((pin, x, bottom, top, bus_y))

    def draw_risers(self):
        for pin, x, bottom, top, bus_y in self.placed:
            self.stack(pin, x)
            self.wiring.draw("met3", box(x - RISER_WIDTH // 2, bottom, x + RISER_WIDTH // 2, top))
            self.via(x, bus_y, "via3")

    def stack(self, pin, x):
        y = pin.y
        if pin.layer == "met1":
            along, across = MET1_PAD
            self.wiring.draw("met1", box(x - along // 2, y - across // 2, x + along // 2, y + across // 2))
            self.via(x, y, "via1")
        self.wiring.draw("met2", box(x - MET2_PAD // 2, y - MET2_PAD // 2, x + MET2_PAD // 2, y + MET2_PAD // 2))
        self.via(x, y, "via2")

    def via(self, x, y, layer):
        half = VIA[layer] // 2
        self.wiring.draw(layer, box(x - half, y - half, x + half, y + half))

    def buses(self, bus_y):
        """Each net's met4 bus across its risers and columns; returns {net: (left, right)}."""
        ends = {}
        for net, y in bus_y.items():
            places = list(self.landings.get(net, []))
            if net in self.columns:
                places.append(self.columns[net][0])
                self.via(self.columns[net][0], y, "via3")
            if not places:
                raise CowgmError(f"net {net} has a bus and nothing lands on it")
            left, right = min(places) - RISER_WIDTH // 2, max(places) + RISER_WIDTH // 2
            if right - left < SHORTEST_BUS:
                middle = (left + right) // 2 // GRID * GRID
                left, right = middle - SHORTEST_BUS // 2, middle + SHORTEST_BUS // 2
            self.wiring.draw("met4", box(left, y - BUS_WIDTH // 2, right, y + BUS_WIDTH // 2))
            ends[net] = (left, right)
        return ends


def nearest_free(intervals, preferred, low, high):
    """The grid point nearest preferred inside [low, high] and outside every open interval."""
    candidates = [preferred, low, high] + [edge for interval in intervals for edge in interval]
    candidates = [-(-value // GRID) * GRID if value >= preferred else value // GRID * GRID for value in candidates]
    free = [value for value in candidates if low <= value <= high
            and all(not (start < value < end) for start, end in intervals)]
    if not free:
        return None
    return min(free, key=lambda value: (abs(value - preferred), value))


def bus_levels(pins, columns, columns_span, block_span):
    """A met4 level for each net, as near the middle of its pins as a free level allows.

    A net with a met3 column must meet it, so its bus lies within columns_span; the
    others may lie anywhere in block_span, which keeps a net local to one band off the
    pfet array and its risers short.
    """
    heights = {}
    for pin in pins:
        heights.setdefault(pin.net, []).append(pin.y)
    for net in columns:
        heights.setdefault(net, [])

    def wanted(net):
        low, high = columns_span if net in columns else block_span
        middle = sum(heights[net]) / len(heights[net]) if heights[net] else (low + high) / 2
        return low, high, min(max(middle, low), high)

    order = sorted(heights, key=lambda net: (net not in columns, -wanted(net)[2], net))
    levels = {}
    for net in order:
        low, high, middle = wanted(net)
        first, last = -(-(low + BUS_WIDTH) // BUS_PITCH), (high - BUS_WIDTH) // BUS_PITCH
        free = [index * BUS_PITCH for index in range(first, last + 1) if index * BUS_PITCH not in levels.values()]
        if not free:
            raise CowgmError(f"no met4 level is left for the bus of {net} between y {low / 1000:.3f} and "
                             f"{high / 1000:.3f} um")
        levels[net] = min(free, key=lambda y: (abs(y - middle), y))
    return levels


def route(new_router, pins, bus_y):
    """Places the pins with the least room first, so that the free ones go round them. A pin
    that finds no room goes to the front and the placing starts over, once for each pin at most.
    Returns the router that placed them all, its risers drawn."""
    order = sorted(pins, key=lambda pin: (pin.high - pin.low, -pin.y, pin.low))
    for _ in range(max(1, len(pins))):
        router = new_router()
        try:
            for pin in order:
                router.place(pin, bus_y[pin.net])
        except Crowded as crowded:
            pin = crowded.pin
            order = [pin] + [other for other in order if other is not pin]
            continue
        router.draw_risers()
        return router
    raise NoRoom(f"{pin.where}: no room for a riser of {pin.net} between x {pin.low / 1000:.3f} "
                 f"and {pin.high / 1000:.3f} um")
