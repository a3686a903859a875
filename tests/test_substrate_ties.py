import importlib.util
import os

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
spec = importlib.util.spec_from_file_location("substrate_ties", os.path.join(ROOT, "layout", "substrate_ties.py"))
substrate_ties = importlib.util.module_from_spec(spec)
spec.loader.exec_module(substrate_ties)


def write(path, boxes):
    """boxes: (layer, datatype, x1, y1, x2, y2) in um, all in one top cell."""
    layout = db.Layout()
    top = layout.create_cell("top")
    for layer, datatype, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x, y, contact=True):
    boxes = [(1, 0, x, y, x + 1, y + 1), (14, 0, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]
    if contact:
        boxes.append((6, 0, x + 0.4, y + 0.4, x + 0.56, y + 0.56))
    return boxes


# N+ active 30 um long; each test places its own ties
STRIP = [(1, 0, 0.0, 0.0, 30.0, 1.0)]


def test_far_end_of_a_long_strip_fails(tmp_path):
    path = write(tmp_path / "one.gds", STRIP + tie(-2.0, 0.0))
    far, reach = substrate_ties.measure(path)
    assert len(far) == 1
    assert far[0].left == pytest.approx(19.0, abs=0.6)
    assert far[0].right == pytest.approx(30.0)
    assert reach == pytest.approx(31.0, abs=0.6)
    assert substrate_ties.main(["substrate_ties.py", path]) == 1


def test_a_tie_at_each_end_passes(tmp_path):
    path = write(tmp_path / "two.gds", STRIP + tie(-2.0, 0.0) + tie(31.0, 0.0))
    far, reach = substrate_ties.measure(path)
    assert far == []
    assert reach == pytest.approx(16.0, abs=0.6)
    assert substrate_ties.main(["substrate_ties.py", path]) == 0


def test_an_uncontacted_ring_counts_only_as_the_deck_counts_it(tmp_path):
    path = write(tmp_path / "ring.gds", STRIP + tie(-2.0, 0.0) + tie(31.0, 0.0, contact=False))
    assert substrate_ties.measure(path)[0] == []
    far, _ = substrate_ties.measure(path, contacted=True)
    assert len(far) == 1
    assert substrate_ties.main(["substrate_ties.py", path, "--contacted"]) == 1


def test_pwell_block_and_nwell_are_not_substrate(tmp_path):
    # the far tie sits in NWell and is no tie; the far part of the strip under PWell:block
    # is no N+ active in PWell
    boxes = STRIP + tie(-2.0, 0.0) + tie(31.0, 0.0) + [(31, 0, 30.5, -0.5, 32.5, 1.5)]
    assert len(substrate_ties.measure(write(tmp_path / "nwell.gds", boxes))[0]) == 1
    boxes.append((46, 21, 18.0, -0.5, 30.2, 1.5))
    assert substrate_ties.measure(write(tmp_path / "block.gds", boxes))[0] == []


def test_active_under_nsd_block_is_not_n_plus(tmp_path):
    boxes = STRIP + tie(-2.0, 0.0)
    assert len(substrate_ties.measure(write(tmp_path / "open.gds", boxes))[0]) == 1
    boxes.append((7, 21, 18.0, -0.5, 30.2, 1.5))
    assert substrate_ties.measure(write(tmp_path / "nsd_block.gds", boxes))[0] == []


@pytest.mark.parametrize("case", ["missing", "no_tie", "no_active"])
def test_what_cannot_be_measured_fails(tmp_path, case):
    if case == "missing":
        path = str(tmp_path / "absent.gds")
    elif case == "no_tie":
        path = write(tmp_path / "no_tie.gds", STRIP)
    else:
        path = write(tmp_path / "no_active.gds", tie(0.0, 0.0))
    with pytest.raises(substrate_ties.TieError):
        substrate_ties.measure(path)
    assert substrate_ties.main(["substrate_ties.py", path]) == 2
