# ----------------------------------------------------------------------------
# test_route.py    channel router
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from mould_stim import kits, route
from mould_stim.devices import Access


@pytest.fixture
def sky():
    kit = kits.get("sky130")
    layout = db.Layout()
    layout.dbu = kit.dbu
    return kit, layout, layout.create_cell("top")


def pin(kit, x, width=0.17, height=1.0):
    """An li1 pin strip centred at x um, from y = 0 up."""
    to = kit.to_dbu
    return Access(db.Box(to(x - width / 2), 0, to(x + width / 2), to(height)), "li1")


def count(layout, cell, kit, name):
    return cell.shapes(layout.layer(*kit.layer(name))).size()


def test_two_nets_get_two_tracks(sky):
    kit, layout, cell = sky
    pins = {"A": [pin(kit, 0.0), pin(kit, 2.0)], "B": [pin(kit, 1.0)]}
    tracks = route.Router(layout, cell, kit).channel(pins, "below", 0.0)
    assert set(tracks) == {"A", "B"}
    assert tracks["A"].top < 0 and tracks["B"].top < tracks["A"].bottom
    assert count(layout, cell, kit, "mcon") == 3
    assert count(layout, cell, kit, "via") == 3
    assert count(layout, cell, kit, "met2") == 2


def test_track_spans_every_pin_and_reach(sky):
    kit, layout, cell = sky
    pins = {"A": [pin(kit, 0.0), pin(kit, 3.0)]}
    router = route.Router(layout, cell, kit)
    track = router.channel(pins, "above", 1.0, reach={"A": [5.0]})["A"]
    assert track.left <= kit.to_dbu(0.0) - 75 and track.right >= kit.to_dbu(5.0) + 75
    assert track.bottom >= kit.to_dbu(1.0)


def test_stubs_of_two_nets_too_close_fail(sky):
    kit, layout, cell = sky
    pitch = route.Stack(kit).stub_width + route.Stack(kit).stub_space
    pins = {"A": [pin(kit, 0.0)], "B": [pin(kit, pitch - 0.005)]}
    with pytest.raises(route.RouteError, match="closer than"):
        route.Router(layout, cell, kit).channel(pins, "below", 0.0)
    pins = {"B": [pin(kit, 0.0)], "A": [pin(kit, pitch - 0.005)]}
    with pytest.raises(route.RouteError, match="closer than"):
        route.Router(layout, cell, kit).channel(pins, "below", 0.0)


def test_stubs_at_the_pitch_pass(sky):
    kit, layout, cell = sky
    pitch = route.Stack(kit).stub_width + route.Stack(kit).stub_space
    pins = {"A": [pin(kit, 0.0)], "B": [pin(kit, pitch)]}
    assert len(route.Router(layout, cell, kit).channel(pins, "below", 0.0)) == 2


def test_same_net_notch_fails(sky):
    kit, layout, cell = sky
    stack = route.Stack(kit)
    pins = {"A": [pin(kit, 0.0), pin(kit, stack.stub_width + 0.05)]}
    with pytest.raises(route.RouteError, match="notch"):
        route.Router(layout, cell, kit).channel(pins, "below", 0.0)


def test_bad_side_and_unordered_net_fail(sky):
    kit, layout, cell = sky
    router = route.Router(layout, cell, kit)
    pins = {"A": [pin(kit, 0.0)]}
    with pytest.raises(route.RouteError, match="side"):
        router.channel(pins, "left", 0.0)
    with pytest.raises(route.RouteError, match="without a track"):
        router.channel(pins, "below", 0.0, order=["B"])
    with pytest.raises(route.RouteError, match="no pin"):
        router.channel({"A": []}, "below", 0.0)
    wrong = Access(pin(kit, 0.0).box, "met3")
    with pytest.raises(route.RouteError, match="on met3"):
        router.channel({"A": [wrong]}, "below", 0.0)
    askew = Access(pin(kit, 0.0).box, "li1", "middle")
    with pytest.raises(route.RouteError, match="alignment"):
        router.channel({"A": [askew]}, "below", 0.0)


def test_pin_on_the_stub_metal_needs_no_lower_cut(sky):
    kit, layout, cell = sky
    strap = Access(db.Box(0, 0, kit.to_dbu(2.0), kit.to_dbu(0.3)), "met1", "left")
    route.Router(layout, cell, kit).channel({"A": [strap]}, "below", 0.0)
    assert count(layout, cell, kit, "mcon") == 0
    assert count(layout, cell, kit, "via") == 1


# ============================================================================
# Stubs of two channels and joins
# ============================================================================

def test_stubs_of_two_channels_that_meet_are_refused(sky):
    kit, layout, cell = sky
    to = kit.to_dbu
    low = Access(db.Box(0, 0, to(0.17), to(0.17)), "li1")
    high = Access(db.Box(0, to(0.34), to(0.17), to(0.51)), "li1")
    router = route.Router(layout, cell, kit)
    router.channel({"A": [low]}, "below", 0.0)
    with pytest.raises(route.RouteError, match="closer than"):
        router.channel({"B": [high]}, "above", 0.51)
    assert count(layout, cell, kit, "met1") == 1
    assert count(layout, cell, kit, "met2") == 1


def test_same_net_from_two_channels_may_overlap(sky):
    kit, layout, cell = sky
    router = route.Router(layout, cell, kit)
    router.channel({"A": [pin(kit, 0.0, height=0.17)]}, "below", 0.0)
    router.channel({"A": [pin(kit, 0.0, height=0.17)]}, "above", 0.17)
    assert count(layout, cell, kit, "met1") == 2


def test_same_net_from_two_channels_notch_fails(sky):
    kit, layout, cell = sky
    router = route.Router(layout, cell, kit)
    router.channel({"A": [pin(kit, 0.0, height=0.17)]}, "below", 0.0)
    apart = route.Stack(kit).stub_width + 0.05
    with pytest.raises(route.RouteError, match="notch"):
        router.channel({"A": [pin(kit, apart, height=0.17)]}, "above", 0.17)


def pair(kit, axis, gap):
    """Pins of A, routed below, and B, routed above, whose stubs lie gap um apart."""
    stack = route.Stack(kit)
    if axis == "x":
        # short li1 pins side by side: the stubs share a height
        return pin(kit, 0.0, height=0.17), pin(kit, stack.stub_width + gap, height=0.17)
    # met1 pins one over the other: each stub starts at its pin's edge
    to = kit.to_dbu
    low = Access(db.Box(0, 0, to(stack.stub_width), to(0.3)), "met1")
    high = Access(db.Box(0, to(0.3 + gap), to(stack.stub_width), to(0.6 + gap)), "met1")
    return low, high


def draw(router, low, high, first):
    calls = {"below": lambda: router.channel({"A": [low]}, "below", 0.0),
             "above": lambda: router.channel({"B": [high]}, "above", 1.0)}
    calls[first]()
    calls["above" if first == "below" else "below"]()


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("first", ["below", "above"])
def test_stubs_of_two_channels_at_the_space_pass(sky, axis, first):
    kit, layout, cell = sky
    low, high = pair(kit, axis, route.Stack(kit).stub_space)
    draw(route.Router(layout, cell, kit), low, high, first)
    assert count(layout, cell, kit, "met1") == 2


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("first", ["below", "above"])
def test_stubs_of_two_channels_5nm_closer_fail(sky, axis, first):
    kit, layout, cell = sky
    low, high = pair(kit, axis, route.Stack(kit).stub_space - 0.005)
    with pytest.raises(route.RouteError, match="closer than"):
        draw(route.Router(layout, cell, kit), low, high, first)
    assert count(layout, cell, kit, "met1") == 1


def test_join_across_another_nets_stub_fails(sky):
    kit, layout, cell = sky
    router = route.Router(layout, cell, kit)
    reach = {"A": [2.0]}
    below = {"A": [pin(kit, 0.0)], "B": [pin(kit, 2.0)]}
    lower = router.channel(below, "below", 0.0, reach=reach)
    upper = router.channel({"A": [pin(kit, 0.0)]}, "above", 1.0, reach=reach)
    with pytest.raises(route.RouteError, match="stubs of B .* and A .* closer than"):
        router.join("A", lower["A"], upper["A"], 2.0)
    assert count(layout, cell, kit, "met1") == 3


def test_join_over_its_own_stubs_passes(sky):
    kit, layout, cell = sky
    router = route.Router(layout, cell, kit)
    lower = router.channel({"A": [pin(kit, 0.0)]}, "below", 0.0)
    upper = router.channel({"A": [pin(kit, 0.0)]}, "above", 1.0)
    router.join("A", lower["A"], upper["A"], 0.0)
    assert count(layout, cell, kit, "met1") == 3
    assert count(layout, cell, kit, "via") == 4


def test_join_off_either_track_fails(sky):
    kit, layout, cell = sky
    stack = route.Stack(kit)
    router = route.Router(layout, cell, kit)
    lower = router.channel({"A": [pin(kit, 0.0)]}, "below", 0.0, reach={"A": [2.0]})
    upper = router.channel({"A": [pin(kit, 0.0)]}, "above", 1.0)
    right = upper["A"].right * kit.dbu
    with pytest.raises(route.RouteError, match="off the track"):
        router.join("A", lower["A"], upper["A"], right - stack.track_end + 0.005)
    with pytest.raises(route.RouteError, match="off the track"):
        router.join("A", upper["A"], lower["A"], right - stack.track_end + 0.005)
    left = upper["A"].left * kit.dbu
    with pytest.raises(route.RouteError, match="off the track"):
        router.join("A", lower["A"], upper["A"], left + stack.track_end - 0.005)
    router.join("A", lower["A"], upper["A"], right - stack.track_end)


def test_same_net_stubs_meeting_at_a_corner_fail(sky):
    kit, layout, cell = sky
    to = kit.to_dbu
    width = route.Stack(kit).stub_width
    low = Access(db.Box(0, 0, to(width), to(0.3)), "met1")
    router = route.Router(layout, cell, kit)
    router.channel({"A": [low]}, "below", 0.0)
    corner = Access(db.Box(to(width), to(0.3), to(3 * width), to(0.6)), "met1", "left")
    with pytest.raises(route.RouteError, match="notch"):
        router.channel({"A": [corner]}, "above", 1.0)
    edge = Access(db.Box(to(width - 0.005), to(0.3), to(3 * width), to(0.6)), "met1", "left")
    router.channel({"A": [edge]}, "above", 1.0)
