"""Tests of the layout rule script"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import kwmeas  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "layout_rules.py"

# Written out again from the kit's layer table, so a wrong number in the script fails here
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

METALS = {"m1": METAL1, "m2": METAL2, "m3": METAL3, "m4": METAL4, "m5": METAL5, "tm2": TOPMETAL2}


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def nplus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


# A passing block far from the shapes under test, so every layer the script needs is there
BASE = tie(-100, -100) + nplus(-98, -100, -97, -99) + [(METAL1, (-100, -100, -99, -99))]


def write(path, shapes, top="blk"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, top="blk", check=True):
    args = [sys.executable, str(SCRIPT), str(path), top] + (["--check"] if check else [])
    result = subprocess.run(args, capture_output=True, text=True, timeout=120)
    return result.returncode, kwmeas.parse_figures(result.stdout), result.stdout + result.stderr


def measure(tmp_path, shapes, check=True):
    return run(write(tmp_path / "blk.gds", shapes), check=check)


def lines(layer, width, space, run_length, neighbour=0.2, x=0.0, y=0.0):
    """A wide line with a neighbour above it over the same run."""
    top = y + width + space
    return [(layer, (x, y, x + run_length, y + width)),
            (layer, (x, top, x + run_length, top + neighbour))]


# LU.b

@pytest.mark.parametrize("distance, violations", [(19.0, 0), (21.0, 1)])
def test_lub_distance_along_an_axis(tmp_path, distance, violations):
    # N+ from 0.5 um short of the distance up to it, right of a tie ending at x = 1
    shapes = BASE + tie(0, 0) + nplus(1 + distance - 0.5, 0, 1 + distance, 1)
    rc, figures, text = measure(tmp_path, shapes)
    assert figures["lub_max_um"] == pytest.approx(distance, abs=0.02), text
    assert figures["lub_violations"] == violations
    assert figures["lub_areas"] == 2
    assert rc == (1 if violations else 0), text


def test_lub_violation_passes_without_check(tmp_path):
    shapes = BASE + tie(0, 0) + nplus(21.5, 0, 22, 1)
    rc, figures, text = measure(tmp_path, shapes, check=False)
    assert rc == 0, text
    assert figures["lub_violations"] == 1


def test_lub_measures_every_part_of_an_area(tmp_path):
    # The near end is 15 um away, the far end 25 um
    shapes = BASE + tie(0, 0) + nplus(16, 0, 26, 1)
    rc, figures, text = measure(tmp_path, shapes)
    assert figures["lub_max_um"] == pytest.approx(25.0, abs=0.02), text
    assert figures["lub_violations"] == 1
    assert rc == 1


def test_lub_distance_is_euclidean(tmp_path):
    # 15.2 um along each axis from the tie's corner is 21.5 um
    shapes = BASE + tie(0, 0) + nplus(16, 16, 16.2, 16.2)
    rc, figures, text = measure(tmp_path, shapes)
    assert figures["lub_max_um"] == pytest.approx(15.2 * 2 ** 0.5, abs=0.02), text
    assert figures["lub_violations"] == 1
    assert rc == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_lub_picks_the_farthest_area_in_either_order(tmp_path, reverse):
    areas = [nplus(6, 0, 6.5, 1), nplus(-13, 0, -12.5, 1)]
    if reverse:
        areas.reverse()
    shapes = BASE + tie(0, 0) + areas[0] + areas[1]
    rc, figures, text = measure(tmp_path, shapes)
    assert figures["lub_max_um"] == pytest.approx(13.0, abs=0.02), text
    assert figures["lub_areas"] == 3
    assert rc == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_lub_counts_each_failing_area(tmp_path, reverse):
    areas = [nplus(24, 0, 25, 1), nplus(-30, 0, -29, 1), nplus(5, 0, 6, 1)]
    if reverse:
        areas.reverse()
    shapes = BASE + tie(0, 0) + [shape for area in areas for shape in area]
    rc, figures, text = measure(tmp_path, shapes)
    assert figures["lub_violations"] == 2, text
    assert figures["lub_max_um"] == pytest.approx(30.0, abs=0.02)


def test_lub_tie_needs_a_contact(tmp_path):
    bare = [(ACTIV, (3, 0, 4, 1)), (PSD, (2.8, -0.2, 4.2, 1.2))]
    shapes = BASE + tie(-17, 0) + bare + nplus(4.5, 0, 5, 1)
    rc, figures, text = measure(tmp_path, shapes)
    assert figures["lub_max_um"] == pytest.approx(21.0, abs=0.02), text
    assert rc == 1


def test_lub_tie_in_a_well_does_not_count(tmp_path):
    shapes = BASE + tie(3, 0) + [(NWELL, (2, -1, 4.5, 2))] + tie(-17, 0) + nplus(4.5, 0, 5, 1)
    rc, figures, text = measure(tmp_path, shapes)
    assert figures["lub_max_um"] == pytest.approx(21.0, abs=0.02), text
    assert rc == 1


def test_lub_ignores_n_plus_in_a_well_and_p_plus(tmp_path):
    in_well = nplus(40, 0, 41, 1) + [(NWELL, (39, -1, 42, 2))]
    p_plus = [(ACTIV, (60, 0, 61, 1)), (PSD, (59.8, -0.2, 61.2, 1.2))]
    shapes = BASE + tie(0, 0) + nplus(10, 0, 11, 1) + in_well + p_plus
    rc, figures, text = measure(tmp_path, shapes)
    assert figures["lub_areas"] == 2, text
    assert figures["lub_max_um"] == pytest.approx(10.0, abs=0.02)
    assert rc == 0


def test_lub_needs_a_tie(tmp_path):
    shapes = nplus(0, 0, 1, 1) + [(METAL1, (0, 0, 1, 1))]
    rc, figures, text = measure(tmp_path, shapes)
    assert rc == 2, text
    assert "lub_max_um" not in figures


def test_lub_without_n_plus_has_nothing_to_measure(tmp_path):
    shapes = tie(0, 0) + [(METAL1, (0, 0, 1, 1))]
    rc, figures, text = measure(tmp_path, shapes)
    assert rc == 0, text
    assert figures["lub_areas"] == 0
    assert figures["lub_violations"] == 0


# Wide-metal spacing

@pytest.mark.parametrize("space, violations", [(0.23, 1), (0.25, 0)])
def test_space_metal2_wide_line(tmp_path, space, violations):
    rc, figures, text = measure(tmp_path, BASE + lines(METAL2, 0.5, space, 2.0))
    assert figures["space_m2_violations"] == violations, text
    assert figures["space_violations"] == violations
    assert rc == (1 if violations else 0)


def test_space_violation_passes_without_check(tmp_path):
    rc, figures, text = measure(tmp_path, BASE + lines(METAL2, 0.5, 0.23, 2.0), check=False)
    assert rc == 0, text
    assert figures["space_violations"] == 1


@pytest.mark.parametrize("key", ["m2", "m3", "m4", "m5"])
def test_space_reports_the_right_layer(tmp_path, key):
    rc, figures, text = measure(tmp_path, BASE + lines(METALS[key], 0.5, 0.23, 2.0))
    for other in METALS:
        assert figures[f"space_{other}_violations"] == (1 if other == key else 0), text
    assert rc == 1


@pytest.mark.parametrize("space, violations", [(0.21, 1), (0.23, 0)])
def test_space_metal1_limit(tmp_path, space, violations):
    rc, figures, text = measure(tmp_path, BASE + lines(METAL1, 0.35, space, 2.0))
    assert figures["space_m1_violations"] == violations, text
    assert rc == (1 if violations else 0)


def test_space_narrow_lines_are_not_checked(tmp_path):
    rc, figures, text = measure(tmp_path, BASE + lines(METAL1, 0.2, 0.21, 5.0))
    assert figures["space_m1_violations"] == 0, text
    assert rc == 0


@pytest.mark.parametrize("width, violations", [(0.39, 0), (0.4, 1)])
def test_space_width_must_exceed_the_limit(tmp_path, width, violations):
    rc, figures, text = measure(tmp_path, BASE + lines(METAL3, width, 0.23, 2.0))
    assert figures["space_m3_violations"] == violations, text


@pytest.mark.parametrize("run_length, violations", [(1.0, 0), (1.1, 1)])
def test_space_run_must_exceed_the_limit(tmp_path, run_length, violations):
    rc, figures, text = measure(tmp_path, BASE + lines(METAL4, 0.5, 0.23, run_length))
    assert figures["space_m4_violations"] == violations, text


def test_space_run_counts_only_the_wide_part(tmp_path):
    # 0.8 um of the line is wide, the rest narrow, beside one long neighbour
    shapes = BASE + [(METAL2, (0, 0, 0.8, 0.5)), (METAL2, (0.8, 0.3, 6, 0.5)),
                     (METAL2, (0, 0.73, 6, 0.93))]
    rc, figures, text = measure(tmp_path, shapes)
    assert figures["space_m2_violations"] == 0, text


@pytest.mark.parametrize("space, violations", [(0.5, 1), (0.61, 0)])
def test_space_ten_micron_lines(tmp_path, space, violations):
    rc, figures, text = measure(tmp_path, BASE + lines(METAL5, 11.0, space, 11.0))
    assert figures["space_m5_violations"] == violations, text
    assert rc == (1 if violations else 0)


@pytest.mark.parametrize("run_length, violations", [(9.0, 0), (11.0, 1)])
def test_space_ten_micron_rule_needs_the_run(tmp_path, run_length, violations):
    shapes = BASE + [(METAL1, (0, 0, 20, 11)), (METAL1, (0, 11.5, run_length, 20.5))]
    rc, figures, text = measure(tmp_path, shapes)
    assert figures["space_m1_violations"] == violations, text


@pytest.mark.parametrize("space, run_length, violations", [(4.9, 60.0, 1), (5.1, 60.0, 0),
                                                           (4.9, 45.0, 0)])
def test_space_topmetal2(tmp_path, space, run_length, violations):
    rc, figures, text = measure(tmp_path, BASE + lines(TOPMETAL2, 6.0, space, run_length, 2.0))
    assert figures["space_tm2_violations"] == violations, text
    assert rc == (1 if violations else 0)


def test_space_notch_inside_one_shape(tmp_path):
    shapes = BASE + [(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.5, 0, 0.73, 0.5)),
                     (METAL2, (0.73, 0, 1.23, 5))]
    rc, figures, text = measure(tmp_path, shapes)
    assert figures["space_m2_violations"] == 1, text


@pytest.mark.parametrize("reverse", [False, True])
def test_space_counts_each_gap_in_either_order(tmp_path, reverse):
    # A wide line with a failing neighbour below and a passing one above, and a second pair
    shapes = [(METAL3, (0, 0, 3, 0.5)), (METAL3, (0, -0.43, 3, -0.23)),
              (METAL3, (0, 0.75, 3, 0.95))] + lines(METAL3, 0.6, 0.22, 3.0, y=10.0)
    if reverse:
        shapes.reverse()
    rc, figures, text = measure(tmp_path, BASE + shapes)
    assert figures["space_m3_violations"] == 2, text
    assert figures["space_violations"] == 2


def test_space_two_wide_lines_count_once(tmp_path):
    rc, figures, text = measure(tmp_path, BASE + lines(METAL2, 0.5, 0.23, 2.0, neighbour=0.5))
    assert figures["space_m2_violations"] == 1, text


def test_space_total_adds_the_layers(tmp_path):
    shapes = BASE + lines(METAL1, 0.35, 0.2, 2.0) + lines(METAL5, 0.5, 0.23, 2.0, y=5.0)
    rc, figures, text = measure(tmp_path, shapes)
    assert figures["space_m1_violations"] == 1, text
    assert figures["space_m5_violations"] == 1
    assert figures["space_violations"] == 2


# Inputs that cannot be measured

def test_missing_file_fails(tmp_path):
    rc, figures, text = run(tmp_path / "nothing.gds", check=False)
    assert rc == 2, text
    assert figures == {}


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    rc, figures, text = run(path, check=False)
    assert rc == 2, text
    assert figures == {}


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    rc, figures, text = run(path, check=False)
    assert rc == 2, text
    assert figures == {}


def test_truncated_gds_fails(tmp_path):
    path = write(tmp_path / "whole.gds", BASE)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:200])
    rc, figures, text = run(cut, check=False)
    assert rc == 2, text


def test_missing_top_cell_fails(tmp_path):
    path = write(tmp_path / "blk.gds", BASE)
    rc, figures, text = run(path, top="nokit", check=False)
    assert rc == 2, text
    assert "nokit" in text


def test_gds_without_the_layers_fails(tmp_path):
    rc, figures, text = measure(tmp_path, [((99, 0), (0, 0, 1, 1)), ((1, 1), (0, 0, 1, 1))],
                                check=False)
    assert rc == 2, text
    assert "lub_max_um" not in figures and "space_violations" not in figures


def test_gds_without_metal_fails(tmp_path):
    rc, figures, text = measure(tmp_path, tie(0, 0) + nplus(2, 0, 3, 1), check=False)
    assert rc == 2, text
    assert "space_violations" not in figures


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    for (layer, datatype), box in BASE + tie(0, 0):
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))

    # Place one N+ leaf and two copies of a wide line
    area = layout.create_cell("area")
    area.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 0.5, 1))
    top.insert(db.DCellInstArray(area.cell_index(), db.DTrans(db.DVector(21.5, 0))))
    line = layout.create_cell("line")
    line.shapes(layout.layer(*METAL2)).insert(db.DBox(0, 0, 2, 0.5))
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DVector(0, 5))))
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DVector(0, 5.73))))

    path = tmp_path / "blk.gds"
    layout.write(str(path))
    rc, figures, text = run(path)
    assert figures["lub_max_um"] == pytest.approx(21.0, abs=0.02), text
    assert figures["lub_areas"] == 2
    assert figures["space_m2_violations"] == 1
    assert rc == 1
