import networkx as nx

from brenka.route.common import BREAK, RAILS, RouteError, gate_of, name_of

TRAIL_LIMIT = 2000           # candidate orders kept for one strip
STEP_LIMIT = 200000          # search steps for one strip


# EULER ORDER
def _trails(devices, limit=TRAIL_LIMIT, steps=STEP_LIMIT):
    """Orderings of a row's devices into one unbroken diffusion strip, as (nets, devices), at most limit of them."""
    if not devices:
        return [([], [])]
    graph = nx.MultiGraph()
    for device in devices:
        graph.add_edge(device.source, device.drain, key=device.name)
    if not nx.is_connected(graph) or not nx.has_eulerian_path(graph):
        return []
    starts = []
    for device in devices:
        for net in (device.source, device.drain):
            if net not in starts:
                starts.append(net)
    odd = [net for net in starts if graph.degree(net) % 2]
    if odd:
        starts = odd
    found = []
    seen = set()
    budget = [steps]
    used = [False] * len(devices)

    def walk(nets, order):
        if len(found) >= limit or budget[0] <= 0:
            return
        budget[0] -= 1
        if len(order) == len(devices):
            key = (tuple(nets), tuple(d.gate for d in order))
            if key not in seen:
                seen.add(key)
                found.append((list(nets), list(order)))
            return
        for index, device in enumerate(devices):
            if used[index] or nets[-1] not in (device.source, device.drain):
                continue
            used[index] = True
            other = device.drain if nets[-1] == device.source else device.source
            walk(nets + [other], order + [device])
            used[index] = False

    for start in starts:
        walk([start], [])
    return found


def _broken_trails(devices, limit=TRAIL_LIMIT):
    """Orderings of a row's devices into two strips, the break marked by None in the device list."""
    found = []
    seen = set()
    for mask in range(1, (1 << len(devices)) - 1):
        first = [d for i, d in enumerate(devices) if mask >> i & 1]
        second = [d for i, d in enumerate(devices) if not mask >> i & 1]
        for nets_1, order_1 in _trails(first):
            for nets_2, order_2 in _trails(second):
                nets, order = nets_1 + nets_2, order_1 + [None] + order_2
                key = (tuple(nets), tuple(gate_of(d) for d in order))
                if key not in seen:
                    seen.add(key)
                    found.append((nets, order))
                    if len(found) >= limit:
                        return found
    return found


def euler_orders(recipe):
    """Common gate orders of the nMOS and pMOS strips, rails at the strip ends first.

    Where no order gives two unbroken strips, both strips break once at the same place. A recipe that
    gives its strips keeps them.
    """
    if recipe.order:
        return [given_order(recipe)]
    n_devices = [d for d in recipe.devices if d.kind == "nmos"]
    p_devices = [d for d in recipe.devices if d.kind == "pmos"]
    found = []
    for trails in (_trails, _broken_trails):
        by_gates = {}
        for p_nets, p_order in trails(p_devices):
            by_gates.setdefault(tuple(gate_of(d) for d in p_order), []).append((p_nets, p_order))
        for n_nets, n_order in trails(n_devices):
            gates = tuple(gate_of(d) for d in n_order)
            for p_nets, p_order in by_gates.get(gates, []):
                ends = [n_nets[0], n_nets[-1], p_nets[0], p_nets[-1]] if n_nets else []
                score = sum(net not in RAILS for net in ends)
                aligned = sum(a == b for a, b in zip(n_nets, p_nets))
                key = (_connections(recipe, n_nets, p_nets, list(gates)), score, -aligned,
                       [name_of(d) for d in n_order], [name_of(d) for d in p_order])
                found.append((key, n_nets, n_order, p_nets, p_order))
        if found:
            break
    if not found:
        n_gates = sorted(d.gate for d in n_devices)
        p_gates = sorted(d.gate for d in p_devices)
        odd = [g for g in n_gates + p_gates if n_gates.count(g) != p_gates.count(g)]
        net = odd[0] if odd else (n_gates or p_gates or ["*"])[0]
        raise RouteError(recipe.name, net, "no common gate order gives nMOS and pMOS strips, even with one break")
    found.sort(key=lambda entry: entry[0])
    return [entry[1:] for entry in found]


def _connections(recipe, n_nets, p_nets, gates):
    """Metal1 connections a gate order needs: pieces of each signal net beyond its first."""
    pieces = {}
    for nets in (n_nets, p_nets):
        for index, net in enumerate(nets):
            touching = [d for d in recipe.devices if net in (d.source, d.drain)]
            inner = 0 < index < len(nets) - 1 and gates[index - 1] is not None and gates[index] is not None
            stacked = (inner and len(touching) == 2 and net not in recipe.inputs + recipe.outputs
                       and not any(d.gate == net for d in recipe.devices) and len({d.kind for d in touching}) == 1)
            if net not in RAILS and not stacked:
                pieces[net] = pieces.get(net, 0) + 1
    for index, gate in enumerate(gates):
        if gate is not None and (index == 0 or gates[index - 1] != gate):
            pieces[gate] = pieces.get(gate, 0) + 1
    return sum(count - 1 for count in pieces.values())


# STRIPS GIVEN IN THE RECIPE
def given_order(recipe):
    """The recipe's strips as (n_nets, n_order, p_nets, p_order), slots aligned, None for an empty slot.

    A column with no device on either side has no net (None).
    """
    strips = {}
    for kind in ("nmos", "pmos"):
        names = list(recipe.order.get(kind, []))
        devices = {d.name: d for d in recipe.devices if d.kind == kind}
        for name in names:
            if name != BREAK and name not in devices:
                other = next((d for d in recipe.devices if d.name == name), None)
                why = f"is an {other.kind} device" if other else "is no device of the recipe"
                raise RouteError(recipe.name, "*", f"the {kind} strip names {name}, which {why}")
        listed = [name for name in names if name != BREAK]
        doubled = sorted({name for name in listed if listed.count(name) > 1})
        if doubled:
            raise RouteError(recipe.name, "*", f"the {kind} strip names {', '.join(doubled)} twice")
        missing = sorted(set(devices) - set(listed))
        if missing:
            raise RouteError(recipe.name, "*", f"the {kind} strip leaves out {', '.join(missing)}")
        strips[kind] = [devices[name] if name != BREAK else None for name in names]
    slots = max(len(order) for order in strips.values())
    for kind in strips:
        strips[kind] += [None] * (slots - len(strips[kind]))
    n_nets = _strip_nets(recipe, strips["nmos"], None)
    p_nets = _strip_nets(recipe, strips["pmos"], n_nets)
    n_nets = _strip_nets(recipe, strips["nmos"], p_nets)
    return n_nets, strips["nmos"], p_nets, strips["pmos"]


def _strip_nets(recipe, order, other):
    """Column nets of one strip; a lone device faces the way that matches the other strip's columns."""
    nets = [None] * (len(order) + 1)
    index = 0
    while index < len(order):
        if order[index] is None:
            index += 1
            continue
        end = index
        while end + 1 < len(order) and order[end + 1] is not None:
            end += 1
        run = order[index:end + 1]
        columns = _chain(recipe, run, other[index:end + 2] if other else None)
        nets[index:end + 2] = columns
        index = end + 1
    return nets


def _chain(recipe, run, facing):
    best = None
    for first in ((run[0].source, run[0].drain), (run[0].drain, run[0].source)):
        nets = list(first)
        for device in run[1:]:
            if nets[-1] == device.source:
                nets.append(device.drain)
            elif nets[-1] == device.drain:
                nets.append(device.source)
            else:
                break
        else:
            score = sum(a == b for a, b in zip(nets, facing)) if facing else 0
            if best is None or score > best[0]:
                best = (score, nets)
    if best is None:
        pairs = zip(run, run[1:])
        for left, right in pairs:
            if not {left.source, left.drain} & {right.source, right.drain}:
                raise RouteError(recipe.name, "*", f"{left.name} and {right.name} sit side by side but share no net")
        raise RouteError(recipe.name, "*", f"the strip {' '.join(d.name for d in run)} cannot share diffusion")
    return best[1]
