# ----------------------------------------------------------------------------
# test_analysis_shield.py    shield check of hand-drawn shielded nets
# ----------------------------------------------------------------------------

import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from mould_stim import kits
from mould_stim.analysis import AnalysisError, shield
from mould_stim.analysis import __main__ as command

CASES = Path(__file__).parent / "cases" / "shield"
KITS = ("sky130", "sg13g2")


def case(name):
    return json.loads((CASES / f"{name}.json").read_text())


def draw(folder, found, variant=None, labels=None, offset=None):
    """The case's boxes and labels, in um, changed by a variant; returns its GDS.

    A variant replaces named boxes of a layer; an empty list removes them.
    With an offset (dbu) the drawing goes into a child cell placed there.
    """
    kit = kits.get(found["kit"])
    layout = db.Layout()
    layout.dbu = kit.dbu
    top = layout.create_cell(found["cell"])
    cell = top
    if offset is not None:
        cell = layout.create_cell("drawn")
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(*offset))))

    boxes = copy.deepcopy(found["boxes"])
    for layer, named in found["variants"][variant].items() if variant else ():
        boxes.setdefault(layer, {}).update(named)
    for layer, named in boxes.items():
        shapes = cell.shapes(layout.layer(*kit.layer(layer)))
        for pieces in named.values():
            for piece in pieces:
                shapes.insert(db.DBox(*piece))
    for label in found["labels"] if labels is None else labels:
        shapes = cell.shapes(layout.layer(*kit.layer(label["layer"])))
        shapes.insert(db.DText(label["text"], *label["at"]))

    path = Path(folder) / f"{found['cell']}.gds"
    layout.write(str(path))
    return path


def write_route(folder, found, change=None):
    route = copy.deepcopy(found["route"])
    if change:
        change(route)
    path = Path(folder) / f"{route['cell']}.route.json"
    path.write_text(json.dumps(route))
    return path


def check(tmp_path, name, variant=None, change=None, **drawing):
    found = case(name)
    return shield.check(draw(tmp_path, found, variant, **drawing),
                        write_route(tmp_path, found, change))


# ============================================================================
# Shielded nets
# ============================================================================

@pytest.mark.parametrize("name, counts", [("sky130", (2, 3, 6)), ("sg13g2", (1, 2, 4))])
def test_shielded_nets_pass(tmp_path, name, counts):
    found = check(tmp_path, name)
    assert (found["nets"], found["segments"], found["sides"]) == counts
    assert (found["cell"], found["kit"]) == (case(name)["cell"], name)


def test_drawing_in_a_child_cell_passes(tmp_path):
    def moved(route):
        for net in route["nets"].values():
            for segment in net["segments"]:
                for end in ("from", "to"):
                    segment[end] = [segment[end][0] + 1000, segment[end][1] + 2000]

    assert check(tmp_path, "sky130", change=moved, offset=(1000, 2000))["sides"] == 6


def test_gap_in_a_shield(tmp_path):
    with pytest.raises(AnalysisError, match=r"rt_shield: net SIG, .*right side: no VSS met1 "
                                            r"over the line at x = 2.4 um, y from 2 to 2.3 um"):
        check(tmp_path, "sky130", "gap")


def test_shield_on_one_side_only(tmp_path):
    with pytest.raises(AnalysisError, match=r"net SIG, .*left side: .* y from 1 to 4 um"):
        check(tmp_path, "sky130", "one_side")


@pytest.mark.parametrize("name, variant, side", [("sky130", "outward", "right"),
                                                 ("sky130", "inward", "right"),
                                                 ("sg13g2", "outward", "above")])
def test_shield_off_one_pitch(tmp_path, name, variant, side):
    with pytest.raises(AnalysisError, match=rf"{side} side: .* not centred .* off by 0.01 um"):
        check(tmp_path, name, variant)


def reverse(route):
    for net in route["nets"].values():
        net["segments"].reverse()


@pytest.mark.parametrize("name, variant, change, where", [
    ("sky130", "one_end", None,
     r"net SIG, .*right side: .*one end only, .* \(2.4, 3.25\) um floats"),
    ("sky130", "corner_open", None, r"net BIAS, segment on met1 .*left side: .*one end only"),
    ("sg13g2", "one_end", None, r"net SIG, segment on Metal1 .*right side: .*one end only"),
    ("sg13g2", "one_end", reverse,
     r"net SIG, segment on Metal2 .*below side: .*one end only, .* \(4.305, 3.28\) um floats")])
def test_shield_tied_at_one_end(tmp_path, name, variant, change, where):
    with pytest.raises(AnalysisError, match=where):
        check(tmp_path, name, variant, change)


def test_inner_shields_may_stop_where_they_cross(tmp_path):
    # at BIAS's turn the inner side lines end a pitch short of the corner
    assert check(tmp_path, "sky130", "inner_crossing")["sides"] == 6


def test_inner_shield_two_pitches_short_fails(tmp_path):
    with pytest.raises(AnalysisError, match=r"net BIAS, segment on met1 .*right side: no VSS "
                                            r"met1 over the line at x = 4.4 um, y from 2.33 to "
                                            r"2.6 um"):
        check(tmp_path, "sky130", "inner_short")


def test_shield_tied_in_the_middle_only(tmp_path):
    with pytest.raises(AnalysisError, match=r"right side: the shield is tied to VSS at neither "
                                            r"end, both halves float once cut at \(2.4, 2.5\)"):
        check(tmp_path, "sky130", "middle_only")


def test_floating_shield(tmp_path):
    with pytest.raises(AnalysisError, match=r"right side: no VSS met1 .* y from 1 to 4 um "
                                            r"\(the met1 there is on a net other than VSS\)"):
        check(tmp_path, "sky130", "floating")


def test_signal_on_the_shield_net(tmp_path):
    with pytest.raises(AnalysisError, match=r"net SIG, segment on met1 at \(2, 2.5\) um lies on "
                                            r"VSS"):
        check(tmp_path, "sky130", "short")


def test_shielded_segment_not_drawn(tmp_path):
    with pytest.raises(AnalysisError, match=r"net SIG, segment on met1: no met1 at its middle "
                                            r"\(2, 2.5\) um"):
        check(tmp_path, "sky130", "no_signal")


def test_unshielded_net_is_left_alone(tmp_path):
    def bare(route):
        route["nets"]["N1"]["segments"][0]["from"][0] += 5000
        route["nets"]["N1"]["segments"][0]["to"][0] += 5000

    assert check(tmp_path, "sky130", change=bare)["nets"] == 2


# ============================================================================
# Inputs that stop the check
# ============================================================================

def test_missing_gds(tmp_path):
    with pytest.raises(AnalysisError, match="no such layout"):
        shield.check(tmp_path / "none.gds", write_route(tmp_path, case("sky130")))


def test_garbled_gds(tmp_path):
    gds = tmp_path / "rt_shield.gds"
    gds.write_text("not a layout\n")
    with pytest.raises(AnalysisError, match="not a readable layout"):
        shield.check(gds, write_route(tmp_path, case("sky130")))


def test_missing_route_file(tmp_path):
    with pytest.raises(AnalysisError, match="no route file"):
        shield.check(draw(tmp_path, case("sky130")), tmp_path / "none.route.json")


def test_garbled_route_file(tmp_path):
    route = tmp_path / "rt_shield.route.json"
    route.write_text('{"cell": "rt_shield", "nets": {')
    with pytest.raises(AnalysisError, match="not a JSON route file"):
        shield.check(draw(tmp_path, case("sky130")), route)


def diagonal(route):
    route["nets"]["SIG"]["segments"][0]["to"] = [3000, 4000]


def sideways(route):
    route["nets"]["SIG"]["segments"][0]["layer"] = "met2"


def halfway(route):
    route["nets"]["SIG"]["segments"][0]["to"] = [2000, 4000.5]


@pytest.mark.parametrize("change, problem", [
    (lambda route: route.pop("pitch"), r"missing \['pitch'\]"),
    (lambda route: route.update(kit="nokit"), "unknown kit 'nokit'"),
    (lambda route: route.update(via="via2"), "via 'via2' is not via"),
    (lambda route: route.update(dbu=0.0005), "dbu 0.0005 is not the layout's 0.001"),
    (lambda route: route.update(cell="rt_other"), "no cell rt_other"),
    (lambda route: route["nets"]["SIG"].pop("vias"), "net SIG holds exactly"),
    (lambda route: route["nets"]["SIG"].update(segments=[]), "SIG is shielded but has no"),
    (diagonal, r"segment 0: \[2000, 1000\] to \[3000, 4000\] is not axis-aligned"),
    (sideways, "a vertical segment on 'met2', not on met1"),
    (halfway, "from and to are not"),
])
def test_garbled_route(tmp_path, change, problem):
    with pytest.raises(AnalysisError, match=problem):
        check(tmp_path, "sky130", change=change)


def test_no_shielded_net(tmp_path):
    def plain(route):
        for net in route["nets"].values():
            net["shielded"] = False

    with pytest.raises(AnalysisError, match="no shielded net among SIG, BIAS, N1"):
        check(tmp_path, "sky130", change=plain)


def test_no_shield_label(tmp_path):
    labels = [label for label in case("sky130")["labels"] if label["text"] != "VSS"]
    with pytest.raises(AnalysisError, match="no label VSS on met1.label 68/5 or met2.label 69/5"):
        check(tmp_path, "sky130", labels=labels)


def test_shield_label_off_the_metal(tmp_path):
    labels = [{"text": "VSS", "layer": "met2.label", "at": [9.0, 9.0]}]
    with pytest.raises(AnalysisError, match=r"no met1 or met2 under any VSS label, at \(9, 9\)"):
        check(tmp_path, "sky130", labels=labels)


def test_shield_labels_on_two_nets(tmp_path):
    labels = case("sky130")["labels"] + [{"text": "VSS", "layer": "met1.label", "at": [0.4, 2.0]}]
    with pytest.raises(AnalysisError, match="VSS labels lie on 2 unconnected nets"):
        check(tmp_path, "sky130", labels=labels)


# ============================================================================
# Command
# ============================================================================

def built(root, name, cell=None, variant=None, change=None):
    """A hand-drawn case under build/KIT/gds, as the router leaves it."""
    found = case(name)
    if cell:
        found["cell"] = found["route"]["cell"] = cell
    folder = Path(root) / "build" / name / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    draw(folder, found, variant)
    write_route(folder, found, change)
    return folder


@pytest.mark.parametrize("name", KITS)
def test_command_passes(tmp_path, name, capsys):
    built(tmp_path, name)
    built(tmp_path, name, "rt_plain", change=lambda route: [
        net.update(shielded=False) for net in route["nets"].values()])
    assert command.main(["shield", name, "--root", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    cell = case(name)["cell"]
    assert f"{name} {cell}: " in text and "rt_plain" not in text
    assert f"shield {name}: 1 cell(s)," in text


def test_command_without_a_shielded_cell(tmp_path, capsys):
    built(tmp_path, "sky130", change=lambda route: [
        net.update(shielded=False) for net in route["nets"].values()])
    assert command.main(["shield", "sky130", "--root", str(tmp_path)]) == 1
    assert "no route file with a shielded net" in capsys.readouterr().err


def test_command_without_a_build(tmp_path, capsys):
    assert command.main(["shield", "sky130", "--root", str(tmp_path)]) == 1
    assert "no route file with a shielded net" in capsys.readouterr().err


def test_command_with_one_failing_cell(tmp_path, capsys):
    built(tmp_path, "sky130")
    built(tmp_path, "sky130", "rt_gap", "gap")
    assert command.main(["shield", "sky130", "--root", str(tmp_path)]) == 1
    found = capsys.readouterr()
    assert "sky130 rt_shield: " in found.out
    assert "1 route file(s) of sky130 fail" in found.err and "rt_gap: net SIG" in found.err


def test_command_with_a_garbled_route_file(tmp_path, capsys):
    folder = built(tmp_path, "sky130")
    (folder / "rt_broken.route.json").write_text("{")
    assert command.main(["shield", "sky130", "--root", str(tmp_path)]) == 1
    assert "rt_broken.route.json: not a JSON route file" in capsys.readouterr().err


def test_command_with_a_missing_gds(tmp_path, capsys):
    folder = built(tmp_path, "sky130")
    (folder / "rt_shield.gds").unlink()
    assert command.main(["shield", "sky130", "--root", str(tmp_path)]) == 1
    assert "no such layout" in capsys.readouterr().err
