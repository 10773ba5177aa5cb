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


def pin(kit, x, width=0.17):
    """An li1 pin strip centred at x um, 1 um tall."""
    to = kit.to_dbu
    return Access(db.Box(to(x - width / 2), 0, to(x + width / 2), to(1.0)), "li1")


def count(layout, cell, kit, name):
    return cell.shapes(layout.layer(*kit.layer(name))).size()


def test_two_nets_get_two_tracks(sky):
    kit, layout, cell = sky
    pins = {"A": [pin(kit, 0.0), pin(kit, 2.0)], "B": [pin(kit, 1.0)]}
    tracks = route.channel(layout, cell, kit, pins, "below", 0.0)
    assert set(tracks) == {"A", "B"}
    assert tracks["A"].top < 0 and tracks["B"].top < tracks["A"].bottom
    assert count(layout, cell, kit, "mcon") == 3
    assert count(layout, cell, kit, "via") == 3
    assert count(layout, cell, kit, "met2") == 2


def test_track_spans_every_pin_and_reach(sky):
    kit, layout, cell = sky
    pins = {"A": [pin(kit, 0.0), pin(kit, 3.0)]}
    track = route.channel(layout, cell, kit, pins, "above", 1.0, reach={"A": [5.0]})["A"]
    assert track.left <= kit.to_dbu(0.0) - 75 and track.right >= kit.to_dbu(5.0) + 75
    assert track.bottom >= kit.to_dbu(1.0)


def test_stubs_of_two_nets_too_close_fail(sky):
    kit, layout, cell = sky
    pitch = route.Stack(kit).stub_width + route.Stack(kit).stub_space
    pins = {"A": [pin(kit, 0.0)], "B": [pin(kit, pitch - 0.005)]}
    with pytest.raises(route.RouteError, match="closer than"):
        route.channel(layout, cell, kit, pins, "below", 0.0)
    pins = {"B": [pin(kit, 0.0)], "A": [pin(kit, pitch - 0.005)]}
    with pytest.raises(route.RouteError, match="closer than"):
        route.channel(layout, cell, kit, pins, "below", 0.0)


def test_stubs_at_the_pitch_pass(sky):
    kit, layout, cell = sky
    pitch = route.Stack(kit).stub_width + route.Stack(kit).stub_space
    pins = {"A": [pin(kit, 0.0)], "B": [pin(kit, pitch)]}
    assert len(route.channel(layout, cell, kit, pins, "below", 0.0)) == 2


def test_same_net_notch_fails(sky):
    kit, layout, cell = sky
    stack = route.Stack(kit)
    pins = {"A": [pin(kit, 0.0), pin(kit, stack.stub_width + 0.05)]}
    with pytest.raises(route.RouteError, match="notch"):
        route.channel(layout, cell, kit, pins, "below", 0.0)


def test_bad_side_and_unordered_net_fail(sky):
    kit, layout, cell = sky
    pins = {"A": [pin(kit, 0.0)]}
    with pytest.raises(route.RouteError, match="side"):
        route.channel(layout, cell, kit, pins, "left", 0.0)
    with pytest.raises(route.RouteError, match="without a track"):
        route.channel(layout, cell, kit, pins, "below", 0.0, order=["B"])
    with pytest.raises(route.RouteError, match="no pin"):
        route.channel(layout, cell, kit, {"A": []}, "below", 0.0)
    wrong = Access(pin(kit, 0.0).box, "met3")
    with pytest.raises(route.RouteError, match="on met3"):
        route.channel(layout, cell, kit, {"A": [wrong]}, "below", 0.0)
    askew = Access(pin(kit, 0.0).box, "li1", "middle")
    with pytest.raises(route.RouteError, match="alignment"):
        route.channel(layout, cell, kit, {"A": [askew]}, "below", 0.0)


def test_pin_on_the_stub_metal_needs_no_lower_cut(sky):
    kit, layout, cell = sky
    strap = Access(db.Box(0, 0, kit.to_dbu(2.0), kit.to_dbu(0.3)), "met1", "left")
    route.channel(layout, cell, kit, {"A": [strap]}, "below", 0.0)
    assert count(layout, cell, kit, "mcon") == 0
    assert count(layout, cell, kit, "via") == 1


@pytest.mark.xfail(strict=True, reason="miss: the router checks stub spacing within "
                   "one channel only, so a stub from the channel above and one from "
                   "the channel below can meet over a short row")
def test_stubs_of_two_channels_that_meet_are_refused(sky):
    kit, layout, cell = sky
    to = kit.to_dbu
    low = Access(db.Box(0, 0, to(0.17), to(0.17)), "li1")
    high = Access(db.Box(0, to(0.34), to(0.17), to(0.51)), "li1")
    with pytest.raises(route.RouteError):
        route.channel(layout, cell, kit, {"A": [low]}, "below", 0.0)
        route.channel(layout, cell, kit, {"B": [high]}, "above", 0.51)
