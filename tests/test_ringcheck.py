"""The guard-ring check on a built pair, on damaged copies of it, and on drawn cells."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from thalcml import magic, ringcheck
from thalcml.primitives import pair

FAULT = Path(__file__).parent / "faults" / "delete_ring_segment.py"


@pytest.fixture
def built(small_pair):
    return small_pair[1]


def layer(layout, name):
    return layout.layer(*ringcheck.layers()[name])


def ring_boxes(gds):
    """Outline and hole of the ring in a built GDS: its Activ polygon with a hole."""
    layout = db.Layout()
    layout.read(str(gds))
    activ = db.Region(layout.top_cell().begin_shapes_rec(layer(layout, "Activ"))).merged()
    ring = next(p for p in activ.each() if p.holes())
    hull = db.Region(db.Polygon(list(ring.each_point_hull())))
    return ring.bbox(), (hull - db.Region(ring)).bbox()


def side_box(gds, side):
    outer, inner = ring_boxes(gds)
    return ringcheck.side_boxes(inner, outer)[side]


def cut(gds, target, box, names=("Activ", "Cont", "Metal1")):
    """A copy of the GDS with the box cleared on the named layers."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    for name in names:
        shapes = top.shapes(layer(layout, name))
        rest = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(rest)
    layout.write(str(target))
    return target


def draw(path, mos="n", ring="ptap", kiss=False, gate=True, rows=1):
    """Devices (GatPoly over Activ) in a 300 nm ring, one contact a side, Metal1 over it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("drawn")

    def put(name, *shapes):
        for shape in shapes:
            top.shapes(layer(layout, name)).insert(shape)

    device = db.Box(0, 0, 2000, 1000 + 3500 * (rows - 1))
    for k in range(rows):
        put("Activ", db.Box(0, 3500 * k, 2000, 1000 + 3500 * k))
        if gate:
            put("GatPoly", db.Box(900, 3500 * k - 200, 1030, 3500 * k + 1200))
    if mos == "p":
        put("pSD", device.enlarged(200))
    inner = device.enlarged(1000)
    outer = inner.enlarged(300)
    band = db.Region(outer.enlarged(310)) - db.Region(inner.enlarged(-310))
    if ring:
        # with kiss, the bottom side starts at the inner edge: it meets the left at a point
        sides = [db.Box(inner.left if kiss else outer.left, outer.bottom, outer.right,
                        inner.bottom),
                 db.Box(outer.left, inner.top, outer.right, outer.top),
                 db.Box(outer.left, inner.bottom, inner.left, inner.top),
                 db.Box(inner.right, inner.bottom, outer.right, inner.top)]
        put("Activ", *sides)
        put("Metal1", *sides)
        put("Cont", *(db.Box(s.center().x - 80, s.center().y - 80,
                             s.center().x + 80, s.center().y + 80) for s in sides))
    if ring == "ptap":
        put("pSD", band)
    if mos == "p":
        put("NWell", outer.enlarged(310) if ring == "ntap" else device.enlarged(310))
    elif ring == "ntap":
        put("NWell", band)
    layout.write(str(path))
    return path


def test_built_pair_is_clean(built):
    assert ringcheck.check(built) == []
    assert ringcheck.main([str(built)]) == 0


@pytest.mark.parametrize("side", ["left", "bottom"])
def test_deleted_side_fails_and_is_named(built, tmp_path, side):
    damaged = cut(built, tmp_path / "cut.gds", side_box(built, side))
    faults = ringcheck.check(damaged)
    assert len(faults) == 1 and f"is open on the {side} side" in faults[0], faults
    assert faults[0].startswith(built.stem)
    assert ringcheck.main([str(built), str(damaged)]) == 1


def test_planted_fault_fails(built, tmp_path):
    damaged = tmp_path / "fault.gds"
    damaged.write_bytes(built.read_bytes())
    subprocess.run([sys.executable, str(FAULT), str(damaged), "top"], check=True)
    faults = ringcheck.check(damaged)
    assert len(faults) == 1 and "is open on the top side" in faults[0], faults


def test_planted_fault_without_a_ring_fails_loudly(tmp_path):
    bare = draw(tmp_path / "bare.gds", ring=None)
    before = bare.read_bytes()
    proc = subprocess.run([sys.executable, str(FAULT), str(bare)], capture_output=True, text=True)
    assert proc.returncode != 0 and "no ring to cut" in proc.stderr
    assert bare.read_bytes() == before


def test_open_ring_around_two_rows_is_one_group(tmp_path):
    # rows 3.5 um apart, further than the gates of one group lie
    drawn = draw(tmp_path / "rows.gds", rows=2)
    assert ringcheck.check(drawn) == []
    faults = ringcheck.check(cut(drawn, tmp_path / "cut.gds", side_box(drawn, "right")))
    assert faults == ["drawn: the ptap ring around the NMOS gates at "
                      "(0.900, 0.000; 1.030, 4.500) um is open on the right side"]


def test_corner_cut_by_one_grid_step_fails(built, tmp_path):
    # a 5 nm slit across the left side where it meets the bottom side
    outer, inner = ring_boxes(built)
    slit = db.Box(outer.left, inner.bottom, inner.left, inner.bottom + 5)
    faults = ringcheck.check(cut(built, tmp_path / "corner.gds", slit, ["Activ"]))
    assert len(faults) == 1 and "is open on the left side" in faults[0], faults


def test_corner_that_only_touches_fails(tmp_path):
    faults = ringcheck.check(draw(tmp_path / "kiss.gds", kiss=True))
    assert len(faults) == 1 and "is open on the bottom and left side" in faults[0], faults


def test_one_grid_step_gap_mid_side_fails_and_a_closed_ring_passes(built, tmp_path):
    outer, inner = ring_boxes(built)
    middle = (inner.left + inner.right) // 2 // 5 * 5
    slit = db.Box(middle, inner.top, middle + 5, outer.top)
    faults = ringcheck.check(cut(built, tmp_path / "gap.gds", slit, ["Activ"]))
    assert len(faults) == 1 and "is open on the top side" in faults[0], faults
    # the same slit one grid step short of the inner edge leaves the ring closed
    notch = db.Box(middle, inner.top + 5, middle + 5, outer.top)
    assert ringcheck.check(cut(built, tmp_path / "notch.gds", notch, ["Activ"])) == []


def test_open_metal_fails(built, tmp_path):
    outer, inner = ring_boxes(built)
    slit = db.Box(inner.right - 400, outer.bottom, inner.right - 395, inner.bottom)
    faults = ringcheck.check(cut(built, tmp_path / "metal.gds", slit, ["Metal1"]))
    assert len(faults) == 1 and "has Metal1 that is open on the bottom side" in faults[0], faults


def test_device_diffusion_joined_to_the_ring_fails(tmp_path):
    drawn = draw(tmp_path / "drawn.gds")
    layout = db.Layout()
    layout.read(str(drawn))
    layout.top_cell().shapes(layer(layout, "Activ")).insert(db.Box(-1500, 200, 0, 800))
    layout.write(str(tmp_path / "joined.gds"))
    faults = ringcheck.check(tmp_path / "joined.gds")
    assert len(faults) == 1 and "joins the diffusion of the devices it holds" in faults[0], faults


def test_side_without_contacts_fails(built, tmp_path):
    damaged = cut(built, tmp_path / "cont.gds", side_box(built, "right"), ["Cont"])
    faults = ringcheck.check(damaged)
    assert len(faults) == 1 and "has no contacts on its right side" in faults[0], faults


def test_no_ring_fails(tmp_path):
    faults = ringcheck.check(draw(tmp_path / "bare.gds", ring=None))
    assert len(faults) == 1 and "no ptap ring around the NMOS gates" in faults[0], faults


@pytest.mark.parametrize("mos, ring, fault", [
    ("p", "ntap", None),
    ("n", "ptap", None),
    ("n", "ntap", "no ptap ring around the NMOS gates at (0.900, 0.000; 1.030, 1.000) um "
                  "(they lie in a closed ntap ring, the wrong kind)"),
    ("p", "ptap", "no ntap ring around the PMOS gates at (0.900, 0.000; 1.030, 1.000) um "
                  "(they lie in a closed ptap ring, the wrong kind)"),
])
def test_ring_kind(tmp_path, mos, ring, fault):
    faults = ringcheck.check(draw(tmp_path / "kind.gds", mos, ring))
    assert faults == ([f"drawn: {fault}"] if fault else [])


def test_bad_files_fail(built, tmp_path, capsys):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    text = tmp_path / "text.gds"
    text.write_text("pair_id_n_w1_l013_nf2\n")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(built.read_bytes()[:100])
    two = db.Layout()
    two.create_cell("one")
    two.create_cell("two")
    two.write(str(tmp_path / "two.gds"))
    cases = {tmp_path / "none.gds": "no such file",
             empty: "the file is empty",
             text: "not a GDS file",
             truncated: "the GDS cannot be read",
             tmp_path / "two.gds": "2 top cells",
             draw(tmp_path / "ring_only.gds", gate=False): "has no devices"}
    assert ringcheck.main([]) == 2
    for path, message in cases.items():
        with pytest.raises(ringcheck.RingError, match=message) as error:
            ringcheck.check(path)
        assert str(path) in str(error.value)
        assert ringcheck.main([str(built), str(path)]) == 1
        assert message in capsys.readouterr().err


def test_layer_missing_from_the_kit_fails(kit_with_activ_only):
    with pytest.raises(ringcheck.RingError, match="GatPoly.drawing is not in"):
        ringcheck.layers()


@pytest.mark.parametrize("ring,fault", [
    ("ptap", None),
    (None, "no ptap ring around the resistor bodies"),
    ("ntap", "no ptap ring around the resistor bodies")])
def test_resistor_body_needs_a_ptap_ring(tmp_path, ring, fault):
    gds = draw(tmp_path / "resistor.gds", mos="n", ring=ring, gate=False)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    # the drawn device's Activ becomes a resistor body: PolyRes over GatPoly, off Activ
    body = db.Box(0, 0, 2000, 1000)
    activ = top.shapes(layer(layout, "Activ"))
    kept = db.Region(activ) - db.Region(body)
    activ.clear()
    activ.insert(kept)
    for name in ("GatPoly", "PolyRes", "pSD"):
        top.shapes(layer(layout, name)).insert(body)
    layout.write(str(gds))
    faults = ringcheck.check(gds)
    if fault is None:
        assert faults == []
    else:
        assert len(faults) == 1 and fault in faults[0], faults
