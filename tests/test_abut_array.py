import klayout.db as kdb
import pytest
from conftest import library

PARTS = {"cml_buf", "cml_and2", "ecl_nor4", "bias_vcs", "cml_dff"}


def start_runs(jobs, tmp_path_factory):
    return {"gds": library(jobs, tmp_path_factory)}


@pytest.fixture(scope="module")
def rows(runs):
    layout = kdb.Layout()
    layout.read(str(runs["gds"] / "abut_array.gds"))
    height = round(48.30 / layout.dbu)
    placed = {0: [], 1: [], 2: []}
    for instance in layout.top_cell().each_inst():
        box = instance.bbox()
        flipped = instance.trans.rot in (kdb.Trans.M90.rot, kdb.Trans.R180.rot)
        placed[box.bottom // height].append((box.left, box.right, instance.cell.name, flipped))
    return [sorted(row) for row in (placed[0], placed[1], placed[2])]


def test_middle_row_meets_every_ordered_pair(rows):
    walk = [(name, flipped) for _, _, name, flipped in rows[1]]
    assert len(walk) == 101
    assert len(set(zip(walk, walk[1:]))) == 100


@pytest.mark.parametrize("row", [0, 2])
def test_outer_row_holds_each_oriented_part_once(rows, row):
    oriented = [(name, flipped) for _, _, name, flipped in rows[row]]
    assert sorted(oriented) == sorted((name, flipped) for name in PARTS for flipped in (False, True))


# Each outer cell stands over other parts than its own, and each shared rail sees 22 pairs
# of oriented parts, against the ten of a row laid over its own mirror image.
@pytest.mark.parametrize("row", [0, 2])
def test_outer_cells_meet_other_parts_across_the_rail(rows, row):
    pairs = set()
    for left, right, name, flipped in rows[row]:
        under = [(other, turned) for start, end, other, turned in rows[1] if min(right, end) > max(left, start)]
        assert under and all(other != name for other, _ in under), (name, flipped, under)
        pairs.update(((name, flipped), part) for part in under)
    assert len(pairs) == 22
