from collections import Counter
from dataclasses import dataclass

RAILS = {"nmos": "VSS", "pmos": "VDD"}


class TopologyError(Exception):
    pass


@dataclass(frozen=True)
class Gate:
    """One static gate: its networks as canonical expressions, and how the pull-up relates."""

    net: str
    pull_down: object
    pull_up: object
    dual: bool
    copy: bool


def _join(kind, children):
    flat = []
    for child in children:
        if isinstance(child, tuple) and child[0] == kind:
            flat.extend(child[1])
        else:
            flat.append(child)
    if len(flat) == 1:
        return flat[0]
    return (kind, tuple(sorted(flat, key=repr)))


def series(*children):
    return _join("series", [canonical(child) for child in children])


def parallel(*children):
    return _join("parallel", [canonical(child) for child in children])


def canonical(expression):
    if isinstance(expression, str):
        return expression
    kind, children = expression
    return _join(kind, [canonical(child) for child in children])


def dual(expression):
    if isinstance(expression, str):
        return expression
    kind, children = expression
    swapped = "parallel" if kind == "series" else "series"
    return _join(swapped, [dual(child) for child in children])


def text(expression, outer=None):
    if isinstance(expression, str):
        return expression
    kind, children = expression
    body = ("." if kind == "series" else " + ").join(text(child, kind) for child in children)
    return f"({body})" if kind == "parallel" and outer == "series" else body


def network(subckt, net, kind):
    """The canonical series-parallel expression of the kind's channels from net to its rail."""
    rail = RAILS[kind]
    devices = [d for d in subckt.devices.values() if d.kind == kind]

    # channels reachable from the net
    members, reached, frontier = {}, {net}, [net]
    while frontier:
        node = frontier.pop()
        for device in devices:
            if device.name in members or node not in (device.drain, device.source):
                continue
            members[device.name] = device
            for end in (device.drain, device.source):
                if end not in reached:
                    reached.add(end)
                    if end not in RAILS.values():
                        frontier.append(end)
    if not members:
        raise TopologyError(f"{subckt.name}: {net} has no {kind} channel")
    if rail not in reached:
        raise TopologyError(f"{subckt.name}: the {kind} network of {net} does not reach {rail}")

    # channels of devices outside the network
    outside = Counter()
    for device in subckt.devices.values():
        if device.name not in members:
            outside.update((device.drain, device.source))

    elements = [(d.drain, d.source, d.gate) for d in members.values()]
    inner = reached - {net, rail}
    while True:
        groups = {}
        for element in elements:
            groups.setdefault(frozenset(element[:2]), []).append(element)
        if len(groups) < len(elements):
            elements = [(group[0][0], group[0][1], parallel(*(e[2] for e in group)))
                        for group in groups.values()]
            continue
        for node in sorted(inner):
            touching = [e for e in elements if node in e[:2]]
            ends = sum(e[:2].count(node) for e in touching)
            if len(touching) == 2 and ends == 2 and not outside[node]:
                break
        else:
            break
        first, second = touching
        far = [e[1] if e[0] == node else e[0] for e in touching]
        elements = [e for e in elements if e is not first and e is not second]
        elements.append((far[0], far[1], series(first[2], second[2])))
        inner.discard(node)

    if len(elements) != 1 or set(elements[0][:2]) != {net, rail}:
        raise TopologyError(f"{subckt.name}: the {kind} network of {net} "
                            f"is not series-parallel between {net} and {rail}")
    return canonical(elements[0][2])


def pull_down(subckt, net):
    return network(subckt, net, "nmos")


def pull_up(subckt, net):
    return network(subckt, net, "pmos")


def outputs(subckt):
    """Nets reached by both an nmos and a pmos channel, other than the rails."""
    ends = {"nmos": set(), "pmos": set()}
    for device in subckt.devices.values():
        ends[device.kind].update((device.drain, device.source))
    return sorted((ends["nmos"] & ends["pmos"]) - set(RAILS.values()))


def check(subckt, nets=None):
    """Each gate output with whether its pull-up is the dual or a copy of its pull-down."""
    gates = {}
    for net in nets or outputs(subckt):
        down, up = pull_down(subckt, net), pull_up(subckt, net)
        gates[net] = Gate(net, down, up, up == dual(down), up == down)
    return gates
