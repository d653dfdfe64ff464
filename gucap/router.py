# ======================================================================
# router.py  channel router on li1 and met1
# ======================================================================

import itertools
import math
from dataclasses import dataclass, field

from gucap.devices import snap
from gucap.rules import rule


class RouteError(RuntimeError):
    pass


@dataclass(frozen=True)
class Pin:
    net: str
    box: tuple          # li1 landing (x0, y0, x1, y1)


@dataclass(frozen=True)
class Obstacle:
    net: str
    layer: str
    box: tuple


@dataclass
class Route:
    net: str
    layer: str                                  # trunk layer
    li1: list = field(default_factory=list)
    mcon: list = field(default_factory=list)
    met1: list = field(default_factory=list)


def distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


def _box(x0, y0, x1, y1):
    return (snap(x0), snap(y0), snap(x1), snap(y1))


# ----------------------------------------------------------------------
# Candidate wirings of one net
# ----------------------------------------------------------------------

def _li1_option(net, pins, track):
    low, high = track
    x0 = min(p.box[0] for p in pins)
    x1 = max(p.box[2] for p in pins)
    route = Route(net, "li1")
    route.li1.append(_box(x0, low, x1, high))
    for pin in pins:
        route.li1.append(_box(pin.box[0], min(pin.box[1], low), pin.box[2], max(pin.box[3], high)))
    return route


def met1_option(net, pins, trunk_y):
    """A met1 trunk at trunk_y with an mcon on each pin; None where a pin is too small for an mcon."""
    cut = rule("ct.1")
    side = rule("m1.4")
    end = rule("m1.5")
    half = cut / 2 + side
    route = Route(net, "met1")
    centres = []
    for pin in pins:
        cx = (pin.box[0] + pin.box[2]) / 2
        cy = min(max(trunk_y, pin.box[1] + cut / 2), pin.box[3] - cut / 2)
        if pin.box[2] - pin.box[0] < cut - 1e-6 or pin.box[3] - pin.box[1] < cut - 1e-6:
            return None
        route.mcon.append(_box(cx - cut / 2, cy - cut / 2, cx + cut / 2, cy + cut / 2))
        centres.append((cx, cy))
        route.met1.append(_box(cx - half, min(cy - cut / 2 - end, trunk_y - half),
                               cx + half, max(cy + cut / 2 + end, trunk_y + half)))
    x0 = min(c[0] for c in centres) - half
    x1 = max(c[0] for c in centres) + half
    route.met1.append(_box(x0, trunk_y - half, x1, trunk_y + half))
    return route


def _options(net, pins, tracks):
    options = [_li1_option(net, pins, track) for track in tracks]
    half = rule("ct.1") / 2
    heights = {snap((t[0] + t[1]) / 2) for t in tracks}
    for pin in pins:
        low, high = pin.box[1] + half, pin.box[3] - half
        heights |= {snap(low), snap((low + high) / 2), snap(high)}
    heights = sorted(heights)
    for height in heights:
        option = met1_option(net, pins, height)
        if option is not None:
            options.append(option)
    return options


# ----------------------------------------------------------------------
# Conflicts
# ----------------------------------------------------------------------

def _shapes(route):
    for box in route.li1:
        yield "li1", box
    for box in route.met1:
        yield "met1", box
    for box in route.mcon:
        yield "mcon", box


def _spacing(layer):
    return {"li1": rule("li.3"), "met1": rule("m1.2"), "mcon": rule("ct.2")}[layer]


def _clash(net_a, shapes_a, net_b, shapes_b):
    if net_a == net_b:
        return False
    for layer_a, box_a in shapes_a:
        for layer_b, box_b in shapes_b:
            if layer_a == layer_b and distance(box_a, box_b) < _spacing(layer_a) - 1e-6:
                return True
    return False


def _conflicts(choice, obstacles, pins):
    fixed = [(o.net, [(o.layer, o.box)]) for o in obstacles]
    fixed += [(p.net, [("li1", p.box)]) for p in pins]
    found = set()
    for route in choice:
        mine = list(_shapes(route))
        for net, shapes in fixed:
            if _clash(route.net, mine, net, shapes):
                found.add(route.net)
    for first, second in itertools.combinations(choice, 2):
        if _clash(first.net, list(_shapes(first)), second.net, list(_shapes(second))):
            found.update((first.net, second.net))
    return found


# ----------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------

def route(pins, tracks, obstacles=()):
    """Wire every net of pins, li1 first and met1 trunks only where li1 clashes.

    The result does not depend on the order of pins or tracks.
    """
    pins = sorted(pins, key=lambda p: (p.net, p.box))
    tracks = sorted(tracks)
    nets = sorted({p.net for p in pins})
    by_net = {net: [p for p in pins if p.net == net] for net in nets}
    for net in nets:
        if len(by_net[net]) < 2:
            raise RouteError(f"net {net} has fewer than two pins")

    options = {net: _options(net, by_net[net], tracks) for net in nets}

    # a net that clashes on its own can never be finished
    for net in nets:
        if all(_conflicts([option], obstacles, pins) for option in options[net]):
            raise RouteError(f"net {net} can't be routed in the channel")

    ranked = itertools.product(*(range(len(options[net])) for net in nets))
    ranked = sorted(ranked, key=lambda picks: (
        sum(options[net][pick].layer == "met1" for net, pick in zip(nets, picks)), picks))
    blamed = {}
    for picks in ranked:
        choice = [options[net][pick] for net, pick in zip(nets, picks)]
        clashes = _conflicts(choice, obstacles, pins)
        if not clashes:
            return {r.net: r for r in choice}
        for net in clashes:
            blamed[net] = blamed.get(net, 0) + 1
    worst = sorted(blamed, key=lambda net: (-blamed[net], net))[0]
    raise RouteError(f"net {worst} can't be routed in the channel")


def draw(layout, routes):
    for net in sorted(routes):
        for layer, box in _shapes(routes[net]):
            layout.rect(layer, *box)
