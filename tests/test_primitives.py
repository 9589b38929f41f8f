"""The MOS atom and the pairs: geometry against a hand calculation, and bad input."""
import pytest

from thalcml import devices, rules as R
from thalcml.cell import LayoutError
from thalcml.primitives import pair


def test_atom_row_against_hand_numbers():
    # Two gates, w 1 um, l 0.13 um: two end regions of Cnt.c + Cnt.a + Cnt.f and one inner
    # region of 2 Cnt.f + Cnt.a, plus two gate lengths.
    row = devices.mos_row("n", 1.0, 0.13, ["G", "G"], ["S", "D", "S"])
    diff = [r for r in row.cell.shapes if r.layer == "ndiff"]
    assert len(diff) == 1
    end = 70 + 160 + 110
    inner = 110 + 160 + 110
    assert diff[0].w_nm == 2 * end + inner + 2 * 130 == 1320
    assert diff[0].h_nm == 1000
    # Contacts a column: n * 160 + (n - 1) * 180 <= 1000 - 2 * 70, so n = 3; three columns.
    assert len([r for r in row.cell.shapes if r.layer == "ndc"]) == 3 * 3
    assert devices.contacts_nm(1000) == 3
    assert devices.contacts_nm(840 + 140) == 3 and devices.contacts_nm(835 + 140) == 2
    # The drain region's strap sits at the middle of the strip.
    assert row.region_x_nm == [150, 340 + 130 + 190, 1320 - 150]


def test_pair_area_against_hand_number():
    # pair_id_n_w1_l013_nf2: gates d A A B B d on one strip, S risers at both ends.
    c = pair("n", 1.0, 0.13, 2, "id")
    strip = 2 * 340 + 5 * 380 + 6 * 130                  # 3360 nm of diffusion
    riser_left = 150 - 105 - 250 - 210 - (50 + 95 - 105 + 15)  # S track's left end: -470 nm
    assert riser_left == -470
    ring = 400 + 300 + 30                                 # margin, ptap width, pSD.c1 implant
    width = strip - 2 * riser_left + 2 * ring             # 5760 nm
    # Below the strip: Gat.c, 300 nm gap, four 200 nm tracks (S, DA, DB, S) at a 470 nm
    # pitch, and the S riser's Via1 endcap 45 nm under the last track. Above: the gate contact 210 nm over
    # Activ, its 160 nm cut and 70 nm of poly head, 300 nm gap, three tracks, 45 nm endcap.
    below = 180 + 300 + 3 * 470 + 200 + 45
    above = 1000 + 210 + 160 + 70 + 300 + 2 * 470 + 200 + 45
    height = below + above + 2 * ring                     # 6520 nm
    assert (width, height) == (5760, 6520)
    assert c.area_um2 == pytest.approx(5.760 * 6.520, abs=1e-9)
    assert c.name == "pair_id_n_w1_l013_nf2"


@pytest.mark.parametrize("style,nf,order", [
    ("id", 2, ["dAABBd"]), ("id", 4, ["dAABBAABBd"]), ("cc", 4, ["dAABBBBAAd"]),
    ("cc2", 4, ["dAABBd", "dBBAAd"])])
def test_gate_orders(style, nf, order):
    from thalcml.primitives.pair import gate_rows, regions_of
    rows = gate_rows(style, nf, 1)
    assert rows == order
    # Each device owns the same count of drain regions: its drain capacitance matches.
    for r in rows:
        regions = regions_of(r)
        assert regions.count("DA") == regions.count("DB") == nf // 2 // len(rows)


def test_pair_devices_and_ports():
    c = pair("n", 0.5, 0.13, 4, "cc2")
    assert [p.name for p in c.ports] == ["DA", "DB", "S", "GA", "GB", "VSS"]
    assert [(d.name, d.w_um, d.ng, d.nets) for d in c.devices] == [
        ("MA", 2.0, 4, {"D": "DA", "G": "GA", "S": "S", "B": "VSS"}),
        ("MB", 2.0, 4, {"D": "DB", "G": "GB", "S": "S", "B": "VSS"}),
        ("MD", 2.0, 4, {"D": "S", "G": "S", "S": "S", "B": "VSS"})]
    assert [d.name for d in pair("n", 1.0, 0.13, 2, "id", dummies=0).devices] == ["MA", "MB"]
    assert pair("n", 0.5, 0.2, 2, "id", dummies=2).devices[-1].ng == 4


# Each parameter just past its rule fails, naming it; the value on the rule passes.
@pytest.mark.parametrize("kw,words", [
    (dict(w_um=0.295), "Cnt.a + 2 Cnt.c"),
    (dict(l_um=0.125), "Gat.a1"),
    (dict(w_um=1.0012), "grid"),
    (dict(nf=3), "multiples of 2"),
    (dict(nf=0), "finger count"),
    (dict(nf=2, style="cc"), "multiples of 4"),
    (dict(style="abab"), "unknown pair style 'abab'"),
    (dict(mos_type="nokit"), "unknown device type 'nokit'"),
    (dict(dummies=-1), "dummies"),
])
def test_bad_input_names_the_rule(kw, words):
    args = dict(mos_type="n", w_um=1.0, l_um=0.13, nf=2, style="id") | kw
    with pytest.raises(LayoutError, match=words.replace("+", r"\+").replace(".", r"\.")):
        pair(**args)


def test_values_on_the_rule_pass():
    assert pair("n", 0.30, 0.13, 2, "id").area_um2 > 0
    assert R.CNT_A + 2 * R.CNT_C == 300 and R.GAT_A == 130


def test_off_grid_rect_refused():
    from thalcml.cell import Rect
    with pytest.raises(LayoutError, match="grid"):
        Rect("m1", 0, 0, 162, 100)
    with pytest.raises(LayoutError, match="empty"):
        Rect("m1", 0, 0, 0, 100)


# Every test cell's area by hand. Strip: two end regions of 340 nm, inner regions of 380 nm,
# gates of l. Left of the strip: the S riser's track end at -470 nm (one row), or the GA
# riser's at -1375 nm (two rows); the right side mirrors it. Vertically, a row's region
# side takes 2135 nm (Gat.c, gap, four tracks, endcap) and its gate side 440 nm of gate
# contact and head, 300 nm of gap, then the gate tracks (470 nm pitch, 200 nm wide, 45 nm
# endcap). Ring and implant add 730 nm a side.
def strip(gates, l_nm):
    return 2 * 340 + (gates - 1) * 380 + gates * l_nm


HAND_AREAS = {
    # name: (width nm, height nm)
    "pair_id_n_w1_l013_nf2": (940 + strip(6, 130) + 1460, 2135 + 1000 + 440 + 300 + 940 + 245 + 1460),
    "pair_id_n_w1_l013_nf4": (940 + strip(10, 130) + 1460, 2135 + 1000 + 440 + 300 + 940 + 245 + 1460),
    "pair_cc_n_w1_l013_nf4": (940 + strip(10, 130) + 1460, 2135 + 1000 + 440 + 300 + 940 + 245 + 1460),
    "pair_cc2_n_w05_l013_nf4": (2 * 1375 + strip(6, 130) + 1460,
                                2 * (2135 + 500 + 440 + 300) + 4 * 470 + 200 + 1460),
    "pair_id_n_w05_l02_nf2_d2": (940 + strip(8, 200) + 1460, 2135 + 500 + 440 + 300 + 940 + 245 + 1460),
}


def test_every_test_cell_area_against_hand_number():
    from thalcml import testcells
    cells = {c.name: c for c in testcells.cells()}
    assert set(cells) == set(HAND_AREAS)
    for name, (w, h) in HAND_AREAS.items():
        x0, y0, x1, y1 = cells[name].outline_nm()
        assert (x1 - x0, y1 - y0) == (w, h), name
    assert HAND_AREAS["pair_cc2_n_w05_l013_nf4"] == (7570, 10290)


def test_matched_straps_shield_tracks_and_mirrored_risers():
    row = devices.mos_row("n", 1.0, 0.13, ["GA", "GA", "GB", "GB"], ["S", "DA", "S", "DB", "S"],
                          ["GA", "GB"], ["S", "DA", "DB", "S"], mirror=True,
                          matched=("DA", "DB", "GA", "GB"))
    m1 = [r for r in row.cell.shapes if r.layer == "m1"]
    low_tracks = sorted(r.y0_nm for r in row.cell.shapes if r.layer == "m2" and r.y1_nm < 0)
    assert len(low_tracks) == 4
    # straps: DA's and DB's reach the DB track, S's stop at the nearest track
    bottom = {x: min(r.y0_nm for r in m1 if r.x0_nm < x < r.x1_nm and r.y0_nm < 0)
              for x in row.region_x_nm}
    da, db = row.region_x_nm[1], row.region_x_nm[3]
    assert bottom[da] == bottom[db] < bottom[row.region_x_nm[2]]
    # the two S tracks are joined by a riser at each end of the strip
    risers = [r for r in m1 if r.x1_nm < 0 or r.x0_nm > row.x_end_nm]
    assert len(risers) == 2
    assert -risers[0].x0_nm == risers[1].x1_nm - row.x_end_nm
