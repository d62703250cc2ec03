import math
from dataclasses import dataclass, replace

from brenka import tech
from brenka.route.channel import LANDING, PAD_LONG, PIN_HEIGHT, WIRE
from brenka.route.common import RAILS, RouteError
from brenka.route.order import given_order

HEIGHTS = (1.13, 1.51, 1.89, 2.27, 2.655)    # Metal1 trunk heights in the channel
PIN_ROWS = (1.26, 1.68, 2.10, 2.52)          # Metal2 access rows of a horizontal pin piece in the channel
PIN_START = 0.3
PIN_ENDS = (1.6, 1.12)                       # ends of the entering pieces; the longer has a third access point
PIN_REACH = 0.22                             # farthest a pin piece sits from its own trunk
CANDIDATES = 20000                           # heights and pin places screened, whole or in part
ROUTED = 40                                  # screened assignments that the router tries in full


@dataclass
class Assignment:
    tracks: dict
    pins: dict
    cost: float


@dataclass
class Found:
    tracks: dict
    pins: dict
    router: object
    screened: int
    routed: int


@dataclass
class Net:
    name: str
    columns: list              # x of the net's contacted columns
    gates: list                # (x, lowest, highest) contact centre of each gate group
    entry: bool = False        # an input that enters as a horizontal pin piece at the left end


# GEOMETRY
def gap(a, b):
    """Euclidean distance between two rectangles (x1, y1, x2, y2); zero where they touch or overlap."""
    dx = max(0.0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0.0, max(a[1], b[1]) - min(a[3], b[3]))
    return math.hypot(dx, dy)


def crowded(shapes, others, space):
    return any(gap(a, b) < space - 1e-9 for a in shapes for b in others)


def read_nets(router, names, entries):
    """Columns and gate contact ranges of each net from a router whose rows are set up."""
    half = router.k["cont"] / 2
    found = {}
    for name in names:
        if name in RAILS:
            raise RouteError(router.recipe.name, name, "a rail takes no trunk")
        columns = sorted({c.x for kind in router.columns for c in router.columns[kind]
                          if c.contacted and c.net == name})
        gates = []
        for group in router.gate_groups():
            if group[0].net != name:
                continue
            x = router.gate_x(group[0].slot)
            left, right = router._pad_span(x, group)
            heights = router._heights(left, right, group[0].part)
            if not heights:
                raise RouteError(router.recipe.name, name, f"the gate at x = {x:g} has no room for a contact")
            gates.append((x, min(heights) + half, max(heights) + half))
        if not columns and not gates:
            raise RouteError(router.recipe.name, name, "a net with no terminal takes no trunk")
        found[name] = Net(name, columns, gates, name in entries)
    return found


def shapes(net, height, pin=None):
    """Metal1 of a net on its trunk at height: trunk, gate landings with their jogs, and its pin piece."""
    xs = [x + side * PAD_LONG / 2 for x in net.columns for side in (-1, 1)]
    xs += [x + side * LANDING / 2 for x, _, _ in net.gates for side in (-1, 1)]
    found = []
    for x, low, high in net.gates:
        centre = min(max(height, low), high)
        found.append((x - LANDING / 2, min(centre, height) - WIRE / 2, x + LANDING / 2, max(centre, height) + WIRE / 2))
    if pin is not None:
        x1, x2, row = pin
        xs += [x2 - WIRE, x2]
        found.append((x1, row - PIN_HEIGHT / 2, x2, row + PIN_HEIGHT / 2))
        low, high = sorted((row, height))
        found.append((x2 - WIRE, low - PIN_HEIGHT / 2, x2, high + WIRE / 2))
    found.append((min(xs), height - WIRE / 2, max(xs), height + WIRE / 2))
    return found


def span(net):
    xs = net.columns + [x for x, _, _ in net.gates] + ([PIN_START] if net.entry else [])
    return max(xs) - min(xs)


def cost(nets, tracks, pins):
    """Length of every jog from a gate contact or a pin piece to its trunk."""
    total = 0.0
    for name, net in nets.items():
        height = tracks[name]
        total += sum(abs(min(max(height, low), high) - height) for _, low, high in net.gates)
        if name in pins:
            total += abs(pins[name][2] - height)
    return round(total, 6)


# SCREEN
def screen(nets, limit=CANDIDATES):
    """Heights and pin pieces that keep every two nets' Metal1 apart, cheapest first, and the count screened.

    Long nets take their heights first. A net that comes too close to one placed before it ends that
    branch, so most of the 5^n assignments are never looked at.
    """
    space = tech.rule("M1_b")
    order = sorted(nets.values(), key=lambda net: (-span(net), net.name))
    entries = [net.name for net in nets.values() if net.entry]
    if len(entries) > len(PIN_ENDS):
        raise ValueError(f"{len(entries)} pins enter at the left end, which has room for {len(PIN_ENDS)}")
    found = []
    count = 0

    def places(net, height, pins):
        if not net.entry:
            return [None]
        rows = [row for row in PIN_ROWS if abs(row - height) <= PIN_REACH + 1e-9]
        ends = [end for end in PIN_ENDS if end not in {pin[1] for pin in pins.values()}]
        return [(PIN_START, end, row) for end in ends for row in rows]

    def walk(index, tracks, pins, placed):
        nonlocal count
        if index == len(order):
            found.append(Assignment(dict(tracks), dict(pins), cost(nets, tracks, pins)))
            return
        net = order[index]
        for height in HEIGHTS:
            for pin in places(net, height, pins):
                if count >= limit:
                    return
                count += 1
                mine = shapes(net, height, pin)
                if any(crowded(mine, other, space) for other in placed):
                    continue
                tracks[net.name] = height
                if pin is not None:
                    pins[net.name] = pin
                walk(index + 1, tracks, pins, placed + [mine])
                tracks.pop(net.name)
                pins.pop(net.name, None)

    walk(0, {}, {}, [])
    found.sort(key=lambda a: (a.cost, [a.tracks[net.name] for net in order]))
    return found, count



# SEARCH
def search(recipe, router_type, candidates=CANDIDATES, routed=ROUTED):
    """Trunk heights for the recipe's trunks and rows for its entering pins that the router can route.

    The screen ranks the assignments, and the router tries the cheapest ones in turn.
    """
    if not recipe.order:
        raise RouteError(recipe.name, "*", "a track assignment needs strips given in the recipe")
    if not recipe.trunks:
        raise RouteError(recipe.name, "*", "the recipe names no nets for trunks")
    probe = router_type(recipe)
    probe.check_sizes()
    probe.setup_rows(*given_order(recipe), 0)
    entries = [net for net in recipe.inputs if net in recipe.trunks]
    nets = read_nets(probe, recipe.trunks, entries)
    try:
        ranked, screened = screen(nets, candidates)
    except ValueError as error:
        raise RouteError(recipe.name, "*", str(error))
    if not ranked:
        raise RouteError(recipe.name, "*", f"no track assignment clears the screen in {screened} candidates")
    last = None
    for tried, assignment in enumerate(ranked[:routed], 1):
        router = router_type(replace(recipe, tracks=assignment.tracks, pins=assignment.pins))
        try:
            router.route()
        except RouteError as error:
            last = error
            continue
        return Found(assignment.tracks, assignment.pins, router, screened, tried)
    if last is None:
        raise RouteError(recipe.name, "*", f"the router tries none of the {len(ranked)} screened track assignments")
    raise RouteError(recipe.name, last.net, f"none of {min(len(ranked), routed)} track assignments routes; "
                                            f"the last: {last}")
