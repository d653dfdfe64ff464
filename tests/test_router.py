# ======================================================================
# test_router.py  channel router
# ======================================================================

import itertools

import pytest

from gucap import router
from gucap.router import Obstacle, Pin, RouteError, distance

TRACKS = [(0.80, 0.97), (1.30, 1.47)]

# A runs from top left to bottom right, B from top right to bottom left
CROSSING = [
    Pin("A", (0.0, 2.0, 0.17, 2.5)),
    Pin("A", (2.0, 0.0, 2.17, 0.5)),
    Pin("B", (2.0, 2.0, 2.17, 2.5)),
    Pin("B", (0.0, 0.0, 0.17, 0.5)),
]


def clean(routes, pins):
    shapes = [(net, layer, box) for net, r in routes.items() for layer, box in router._shapes(r)]
    shapes += [(p.net, "li1", p.box) for p in pins]
    for (net_a, layer_a, a), (net_b, layer_b, b) in itertools.combinations(shapes, 2):
        if net_a != net_b and layer_a == layer_b:
            assert distance(a, b) >= router._spacing(layer_a) - 1e-9, (net_a, net_b, layer_a)


def test_crossing_pair_takes_one_met1_trunk():
    routes = router.route(CROSSING, TRACKS)
    assert sorted(r.layer for r in routes.values()) == ["li1", "met1"]
    clean(routes, CROSSING)


def test_parallel_pair_stays_on_li1():
    pins = [Pin("A", (0.0, 2.0, 0.17, 2.5)), Pin("A", (0.5, 0.0, 0.67, 0.5)),
            Pin("B", (1.5, 2.0, 1.67, 2.5)), Pin("B", (2.0, 0.0, 2.17, 0.5))]
    routes = router.route(pins, TRACKS)
    assert all(r.layer == "li1" for r in routes.values())
    assert not any(r.met1 or r.mcon for r in routes.values())
    clean(routes, pins)


def test_order_of_pins_and_tracks_does_not_matter():
    first = router.route(CROSSING, TRACKS)
    second = router.route(list(reversed(CROSSING)), list(reversed(TRACKS)))
    assert {n: (r.layer, r.li1, r.mcon, r.met1) for n, r in first.items()} == \
           {n: (r.layer, r.li1, r.mcon, r.met1) for n, r in second.items()}


def test_channel_too_small_names_the_net():
    pins = [Pin("Q", (0.0, 2.0, 0.17, 2.5)), Pin("Q", (2.0, 0.0, 2.17, 0.5))]
    wall = (0.8, -0.5, 1.2, 3.0)
    blocked = [Obstacle("VGND", "li1", wall), Obstacle("VGND", "met1", wall)]
    with pytest.raises(RouteError, match="net Q"):
        router.route(pins, TRACKS, blocked)


def test_nothing_is_drawn_when_a_net_fails():
    pins = [Pin("Q", (0.0, 2.0, 0.17, 2.5)), Pin("Q", (2.0, 0.0, 2.17, 0.5))]
    wall = (0.8, -0.5, 1.2, 3.0)
    blocked = [Obstacle("VGND", "li1", wall), Obstacle("VGND", "met1", wall)]
    from gucap.devices import Layout
    layout = Layout("case")
    with pytest.raises(RouteError):
        router.draw(layout, router.route(pins, TRACKS, blocked))
    assert layout.shapes == {}


def test_single_pin_net_fails():
    with pytest.raises(RouteError, match="net Z"):
        router.route([Pin("Z", (0, 0, 0.17, 0.17))], TRACKS)


def test_spacing_just_past_limit():
    assert distance((0, 0, 1, 1), (1.17, 0, 2, 1)) == pytest.approx(0.17)
    pins = [Pin("A", (0.0, 0.0, 0.17, 0.5)), Pin("A", (0.0, 2.0, 0.17, 2.5))]
    near = [Obstacle("VPWR", "li1", (0.339, 0.0, 0.5, 2.5))]
    far = [Obstacle("VPWR", "li1", (0.341, 0.0, 0.5, 2.5))]
    assert router.route(pins, TRACKS, far)["A"].layer == "li1"
    assert router.route(pins, TRACKS, near)["A"].layer == "met1"
