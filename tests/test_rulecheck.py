"""LU.b and the wide-line spaces on small drawn cells, each just inside and just past its limit."""
import math

import klayout.db as db
import pytest

from thalcml import rulecheck


def draw(path, shapes: dict, name="drawn"):
    """A GDS of one cell with the boxes (in nm) of each named layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*rulecheck.layers()[layer])
        for box in boxes:
            top.shapes(index).insert(db.Box(*box))
    layout.write(str(path))
    return path


def tie(x0, y0, x1, y1):
    # pSD drawn over the tie alone, so that it makes no N+ Activ beside it a tie
    return {"Activ": [(x0, y0, x1, y1)], "pSD": [(x0, y0, x1, y1)]}


def merge(*groups):
    shapes = {}
    for group in groups:
        for layer, boxes in group.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def worst(report):
    return report.figures[("LU.b", "Activ")]


# LU.b

@pytest.mark.parametrize("far, fails", [(20_995, False), (21_005, True)])
def test_nplus_beside_a_tie(tmp_path, far, fails):
    # the tie is 1 um long, the N+ Activ runs on from it in line, its far end is farthest
    shapes = merge(tie(0, 0, 1000, 1000), {"Activ": [(1000, 0, far, 1000)]})
    report = rulecheck.check(draw(tmp_path / "lub.gds", shapes))
    assert worst(report) == pytest.approx((far - 1000) / 1000)
    if fails:
        assert report.faults == [
            "drawn: LU.b: the N+ Activ at (1.000, 0.000; 21.005, 1.000) um reaches 20.005 um "
            "from the nearest substrate tie (near (21.005, 0.500) um), over 20 um"]
    else:
        assert report.faults == []


@pytest.mark.parametrize("gap, fails", [(39_990, False), (40_010, True)])
def test_farthest_point_lies_between_two_ties(tmp_path, gap, fails):
    # the N+ Activ touches a tie at both ends, so every vertex of it is 0 um from a tie
    shapes = merge(tie(-1000, 0, 0, 1000), tie(gap, 0, gap + 1000, 1000),
                   {"Activ": [(0, 0, gap, 1000)]})
    report = rulecheck.check(draw(tmp_path / "between.gds", shapes))
    assert worst(report) == pytest.approx(gap / 2000)
    assert bool(report.faults) == fails


@pytest.mark.parametrize("side, fails", [(28_280, False), (28_290, True)])
def test_farthest_point_is_the_centre_of_four_corner_ties(tmp_path, side, fails):
    # ties touch the four corners only: the centre is side / sqrt(2) from each
    ties = [tie(-1000, -1000, 0, 0), tie(side, -1000, side + 1000, 0),
            tie(-1000, side, 0, side + 1000), tie(side, side, side + 1000, side + 1000)]
    shapes = merge(*ties, {"Activ": [(0, 0, side, side)]})
    report = rulecheck.check(draw(tmp_path / "centre.gds", shapes))
    assert worst(report) == math.ceil(side / math.sqrt(2)) / 1000
    assert bool(report.faults) == fails


@pytest.mark.parametrize("y, fails", [(16_000, False), (16_005, True)])
def test_distance_from_a_tie_corner_is_euclidean(tmp_path, y, fails):
    # the far corner of the N+ Activ lies 12 um right of and 16 um or 16.005 um above the
    # tie's corner: 20 um passes (at most 20 um), 20.0040 um fails
    shapes = merge(tie(-1000, -1000, 0, 0), {"Activ": [(0, 0, 12_000, y)]})
    report = rulecheck.check(draw(tmp_path / "corner.gds", shapes))
    assert worst(report) == math.ceil(math.hypot(12_000, y)) / 1000
    assert bool(report.faults) == fails


def test_nplus_in_nwell_is_not_counted(tmp_path):
    far = {"Activ": [(40_000, 0, 41_000, 1000)]}
    inside = merge(tie(0, 0, 1000, 1000), far, {"NWell": [(39_000, -1000, 42_000, 2000)]})
    report = rulecheck.check(draw(tmp_path / "nwell.gds", inside))
    assert worst(report) is None and report.faults == []
    assert report.notes[("LU.b", "Activ")] == "no N+ Activ outside NWell"

    outside = merge(tie(0, 0, 1000, 1000), far)
    report = rulecheck.check(draw(tmp_path / "substrate.gds", outside))
    assert worst(report) == pytest.approx(40.0)
    assert len(report.faults) == 1 and "reaches 40.000 um" in report.faults[0]


def test_tie_inside_nwell_is_not_a_tie(tmp_path):
    shapes = merge(tie(0, 0, 1000, 1000), {"Activ": [(2000, 0, 3000, 1000)],
                                            "NWell": [(-500, -500, 1500, 1500)]})
    report = rulecheck.check(draw(tmp_path / "ntie.gds", shapes))
    assert worst(report) == math.inf
    assert report.faults == ["drawn: LU.b: no substrate tie (pSD Activ outside NWell), so the "
                             "N+ Activ at (2.000, 0.000; 3.000, 1.000) um has none within 20 um"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_regions_in_either_order(tmp_path, order):
    near, far = (1000, 0, 6000, 1000), (-1000, 0, -21_005, 1000)
    regions = [near, far][::order]
    shapes = merge(tie(-1000, 0, 1000, 1000), {"Activ": regions})
    report = rulecheck.check(draw(tmp_path / "two.gds", shapes))
    assert worst(report) == pytest.approx(20.005)
    assert len(report.faults) == 1 and "(-21.005, 0.000; -1.000, 1.000)" in report.faults[0]


def test_each_place_past_the_limit_is_named(tmp_path):
    shapes = merge(tie(-1000, 0, 1000, 1000),
                   {"Activ": [(1000, 0, 23_000, 1000), (-1000, 0, -21_005, 1000)]})
    report = rulecheck.check(draw(tmp_path / "places.gds", shapes))
    assert worst(report) == pytest.approx(22.0)
    assert len(report.faults) == 2
    assert any("reaches 22.000 um" in f for f in report.faults)
    assert any("reaches 20.005 um" in f for f in report.faults)


def test_non_manhattan_tie_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("drawn")
    triangle = db.Polygon([db.Point(0, 0), db.Point(1000, 0), db.Point(0, 1000)])
    top.shapes(layout.layer(*rulecheck.layers()["Activ"])).insert(triangle)
    top.shapes(layout.layer(*rulecheck.layers()["pSD"])).insert(db.Box(-30, -30, 1030, 1030))
    top.shapes(layout.layer(*rulecheck.layers()["Activ"])).insert(db.Box(2000, 0, 3000, 1000))
    layout.write(str(tmp_path / "slant.gds"))
    with pytest.raises(rulecheck.RuleError, match="is not Manhattan"):
        rulecheck.check(tmp_path / "slant.gds")


# wide-line spaces

def beside(layer, line, space, run, width=160, long=3000, side="right", wide_at=0):
    """A wide vertical line and a narrow line beside it on one side, turned so that the
    narrow line lies right, left, above or below it."""
    boxes = [(0, 0, line, long), (line + space, wide_at, line + space + width, wide_at + run)]
    if side == "left":
        boxes = [(-x1, y0, -x0, y1) for x0, y0, x1, y1 in boxes]
    elif side in ("above", "below"):
        boxes = [(y0, x0, y1, x1) for x0, y0, x1, y1 in boxes]
        if side == "below":
            boxes = [(x0, -y1, x1, -y0) for x0, y0, x1, y1 in boxes]
    return {layer: boxes}


def faults_of(report, rule):
    return [f for f in report.faults if f": {rule}: " in f]


@pytest.mark.parametrize("side", ["right", "left", "above", "below"])
@pytest.mark.parametrize("space, run, line, fails", [
    (215, 1005, 310, True),
    (220, 1005, 310, False),
    (215, 1000, 310, False),
    (215, 1005, 300, False),
])
def test_metal1_beside_a_wide_line(tmp_path, side, space, run, line, fails):
    shapes = beside("Metal1", line, space, run, side=side)
    report = rulecheck.check(draw(tmp_path / "m1.gds", shapes))
    assert len(faults_of(report, "M1.e")) == fails
    if line > 300:
        assert report.figures[("M1.e", "Metal1")] == (
            pytest.approx(space / 1000) if run > 1000 else None)
    else:
        assert report.notes[("M1.e", "Metal1")] == "no line wider than 0.3 um"
    assert not faults_of(report, "M1.f")


def test_metal1_fault_names_layer_space_width_run_and_place(tmp_path):
    shapes = beside("Metal1", 310, 215, 1005, wide_at=500)
    report = rulecheck.check(draw(tmp_path / "m1.gds", shapes))
    assert report.faults == [
        "drawn: M1.e: Metal1 space 0.215 um beside a 0.310 um wide line over a 1.005 um run "
        "at (0.310, 0.500; 0.525, 1.505) um, under 0.22 um"]


def test_wide_line_beside_a_wide_line_is_one_fault(tmp_path):
    shapes = {"Metal1": [(0, 0, 310, 3000), (525, 0, 835, 3000)]}
    report = rulecheck.check(draw(tmp_path / "pair.gds", shapes))
    assert len(faults_of(report, "M1.e")) == 1


def test_run_across_a_jog_counts_whole(tmp_path):
    # the narrow line steps from 0.215 um to 0.21 um away: one run of 1.2 um, under 0.22 um
    shapes = {"Metal1": [(0, 0, 310, 3000), (525, 0, 685, 600), (520, 600, 685, 1200)]}
    report = rulecheck.check(draw(tmp_path / "jog.gds", shapes))
    faults = faults_of(report, "M1.e")
    assert len(faults) == 1 and "space 0.210 um" in faults[0] and "1.200 um run" in faults[0]
    assert report.figures[("M1.e", "Metal1")] == pytest.approx(0.215)


def test_two_short_lines_are_two_short_runs(tmp_path):
    shapes = {"Metal1": [(0, 0, 310, 3000), (525, 0, 685, 600), (525, 800, 685, 1400)]}
    report = rulecheck.check(draw(tmp_path / "short.gds", shapes))
    assert faults_of(report, "M1.e") == []
    assert report.notes[("M1.e", "Metal1")] == "no run above 1 um beside a line wider than 0.3 um"


@pytest.mark.parametrize("order", [1, -1])
def test_least_space_of_two_neighbours_in_either_order(tmp_path, order):
    spaces = [400, 250][::order]
    shapes = {"Metal1": [(0, 0, 310, 3000), (310 + spaces[0], 0, 470 + spaces[0], 2000),
                         (-160 - spaces[1], 0, -spaces[1], 2000)]}
    report = rulecheck.check(draw(tmp_path / "least.gds", shapes))
    assert report.figures[("M1.e", "Metal1")] == pytest.approx(0.25)
    assert report.faults == []


@pytest.mark.parametrize("space, fails", [(235, True), (240, False)])
def test_metal3_beside_a_wide_line(tmp_path, space, fails):
    shapes = beside("Metal3", 400, space, 2000, width=200)
    report = rulecheck.check(draw(tmp_path / "m3.gds", shapes))
    faults = faults_of(report, "Mn.e")
    assert len(faults) == fails
    if fails:
        assert faults[0].startswith("drawn: Mn.e: Metal3 space 0.235 um beside a 0.400 um")
    assert report.figures[("Mn.e", "Metal3")] == pytest.approx(space / 1000)


def test_metal3_beside_a_line_of_0_39_um_is_not_wide(tmp_path):
    report = rulecheck.check(draw(tmp_path / "m3.gds", beside("Metal3", 390, 235, 2000, 200)))
    assert report.faults == []
    assert report.notes[("Mn.e", "Metal3")] == "no line wider than 0.39 um"


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f"), ("Metal2", "Mn.f")])
@pytest.mark.parametrize("space, fails", [(595, True), (600, False)])
def test_ten_micron_rule(tmp_path, layer, rule, space, fails):
    shapes = beside(layer, 10_005, space, 10_005, width=300, long=12_000)
    report = rulecheck.check(draw(tmp_path / "ten.gds", shapes))
    assert len(faults_of(report, rule)) == fails
    assert report.figures[(rule, layer)] == pytest.approx(space / 1000)
    assert not faults_of(report, "M1.e") and not faults_of(report, "Mn.e")


def test_ten_micron_rule_needs_a_run_above_ten_microns(tmp_path):
    shapes = beside("Metal1", 10_005, 595, 10_000, width=300, long=12_000)
    report = rulecheck.check(draw(tmp_path / "ten.gds", shapes))
    assert report.faults == []


@pytest.mark.parametrize("space, run, fails", [
    (4995, 50_005, True),
    (5000, 50_005, False),
    (4995, 50_000, False),
])
def test_topmetal2_beside_a_wide_line(tmp_path, space, run, fails):
    shapes = beside("TopMetal2", 5005, space, run, width=2000, long=60_000)
    report = rulecheck.check(draw(tmp_path / "tm2.gds", shapes))
    faults = faults_of(report, "TM2.bR")
    assert len(faults) == fails
    if fails:
        assert "TopMetal2 space 4.995 um beside a 5.005 um wide line over a 50.005 um run" \
            in faults[0]


@pytest.mark.parametrize("polygons", [
    [[(0, 0), (2000, 2000), (2000, 3000), (0, 1000)]],
    [[(0, 0), (0, 3000), (310, 3000), (310, 0)], [(525, 0), (525, 2000), (1000, 0)]],
], ids=["slanted wide line", "slanted neighbour"])
def test_non_manhattan_metal_fails(tmp_path, polygons):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("drawn")
    for points in polygons:
        top.shapes(layout.layer(*rulecheck.layers()["Metal1"])).insert(
            db.Polygon([db.Point(*p) for p in points]))
    layout.write(str(tmp_path / "slant.gds"))
    with pytest.raises(rulecheck.RuleError, match="is not Manhattan"):
        rulecheck.check(tmp_path / "slant.gds")


# files

def test_built_pair_is_clean(small_pair, capsys):
    report = rulecheck.check(small_pair[1])
    assert report.faults == []
    assert 0 < worst(report) < 20
    assert rulecheck.main([str(small_pair[1])]) == 0
    assert "clean" in capsys.readouterr().out


def test_exit_codes(tmp_path, capsys):
    clean = draw(tmp_path / "clean.gds", beside("Metal1", 310, 220, 1005))
    dirty = draw(tmp_path / "dirty.gds", beside("Metal1", 310, 215, 1005))
    assert rulecheck.main([]) == 2
    assert rulecheck.main([str(clean)]) == 0
    assert rulecheck.main([str(clean), str(dirty)]) == 1
    out = capsys.readouterr().out
    assert f"{dirty}: drawn: M1.e: Metal1 space 0.215 um" in out
    assert f"{clean}: drawn: Metal1: M1.e least space 0.220 um beside a wide line" in out


def test_bad_files_fail(tmp_path, capsys):
    clean = draw(tmp_path / "clean.gds", beside("Metal1", 310, 220, 1005))
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    text = tmp_path / "text.gds"
    text.write_text("pair_id_n_w1_l013_nf2\n")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(clean.read_bytes()[:100])
    nothing = db.Layout()
    nothing.write(str(tmp_path / "nothing.gds"))
    cases = {tmp_path / "none.gds": "no such file",
             empty: "the file is empty",
             text: "not a GDS file",
             truncated: "the GDS cannot be read",
             tmp_path / "nothing.gds": "0 top cells",
             draw(tmp_path / "bare.gds", {}): "has no shapes on Activ"}
    for path, message in cases.items():
        with pytest.raises(rulecheck.RuleError, match=message) as error:
            rulecheck.check(path)
        assert str(path) in str(error.value)
        assert rulecheck.main([str(clean), str(path)]) == 1
        assert message in capsys.readouterr().err


def test_layer_missing_from_the_kit_fails(kit_with_activ_only):
    with pytest.raises(rulecheck.RuleError, match="pSD.drawing is not in"):
        rulecheck.layers()
