"""The MOS atom and the pairs: geometry against a hand calculation, and bad input."""
import pytest

from thalcml import devices, rules as R
from thalcml.cell import Cell, LayoutError, Rect
from thalcml.primitives import pair, ring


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


def test_pmos_row_is_the_nmos_row_on_p_layers():
    n = devices.mos_row("n", 1.0, 0.13, ["G", "G"], ["S", "D", "S"]).cell.shapes
    p = devices.mos_row("p", 1.0, 0.13, ["G", "G"], ["S", "D", "S"]).cell.shapes
    swap = {"ndiff": "pdiff", "ndc": "pdc"}
    assert [Rect(swap.get(r.layer, r.layer), r.x0_nm, r.y0_nm, r.x1_nm, r.y1_nm) for r in n] == p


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


def test_pmos_pair_against_hand_number():
    # pair_id_p_w1_l013_nf2: the core of pair_id_n_w1_l013_nf2 (5760 x 6520 nm less its
    # 730 nm of ptap ring a side) in an ntap ring, whose NWell reaches NW.e past it:
    # 400 + 300 + 240 nm a side.
    c = pair("p", 1.0, 0.13, 2, "id")
    side = 400 + 300 + 240
    assert (5760 - 1460 + 2 * side, 6520 - 1460 + 2 * side) == (6180, 6940)
    x0, y0, x1, y1 = c.outline_nm()
    assert (x1 - x0, y1 - y0) == (6180, 6940)
    assert c.area_um2 == pytest.approx(6.180 * 6.940, abs=1e-9)
    assert c.name == "pair_id_p_w1_l013_nf2"


def test_ntap_ring_in_nwell():
    c = pair("p", 1.0, 0.13, 2, "id")
    layers = {r.layer for r in c.shapes}
    assert {"pdiff", "pdc", "ntap", "ntapc", "nwell"} <= layers
    assert not layers & {"ndiff", "ndc", "ptap", "ptapc"}
    taps = [r for r in c.shapes if r.layer == "ntap"]
    assert len(taps) == 4
    tx0, ty0 = min(r.x0_nm for r in taps), min(r.y0_nm for r in taps)
    tx1, ty1 = max(r.x1_nm for r in taps), max(r.y1_nm for r in taps)
    # contacts along every side of the ring
    for side in taps:
        assert any(r.layer == "ntapc" and side.x0_nm <= r.x0_nm and r.x1_nm <= side.x1_nm
                   and side.y0_nm <= r.y0_nm and r.y1_nm <= side.y1_nm for r in c.shapes)
    [well] = [r for r in c.shapes if r.layer == "nwell"]
    assert (tx0 - well.x0_nm, ty0 - well.y0_nm, well.x1_nm - tx1, well.y1_nm - ty1) == (R.NW_E,) * 4
    for r in c.shapes:
        if r.layer == "pdiff":
            assert min(r.x0_nm - well.x0_nm, r.y0_nm - well.y0_nm, well.x1_nm - r.x1_nm,
                       well.y1_nm - r.y1_nm) >= R.NW_C
    # the kit's Magic output draws nBuLay over this NWell: it must be NBL.a wide
    assert min(well.w_nm, well.h_nm) >= max(R.NBL_A, R.NW_A)
    assert c.outline_nm() == (well.x0_nm, well.y0_nm, well.x1_nm, well.y1_nm)
    assert c.ports[-1].name == "VDD" and c.ports[-1].rect.layer == "m1"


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


def test_pmos_pair_devices_and_ports():
    c = pair("p", 1.0, 0.13, 4, "cc")
    assert [p.name for p in c.ports] == ["DA", "DB", "S", "GA", "GB", "VDD"]
    assert [(d.name, d.model, d.w_um, d.ng, d.nets) for d in c.devices] == [
        ("MA", "sg13_lv_pmos", 4.0, 4, {"D": "DA", "G": "GA", "S": "S", "B": "VDD"}),
        ("MB", "sg13_lv_pmos", 4.0, 4, {"D": "DB", "G": "GB", "S": "S", "B": "VDD"}),
        ("MD", "sg13_lv_pmos", 2.0, 2, {"D": "S", "G": "S", "S": "S", "B": "VDD"})]
    assert [p.name for p in pair("p", 0.5, 0.13, 4, "cc2").ports][-1] == "VDD"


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
    (dict(mos_type="p", w_um=0.295), "Cnt.a + 2 Cnt.c"),
    (dict(mos_type="p", l_um=0.125), "Gat.a2"),
    (dict(mos_type="p", nf=3), "multiples of 2"),
    (dict(mos_type="p", nf=2, style="cc2"), "multiples of 4"),
    (dict(mos_type="P"), "unknown device type 'P'"),
])
def test_bad_input_names_the_rule(kw, words):
    args = dict(mos_type="n", w_um=1.0, l_um=0.13, nf=2, style="id") | kw
    with pytest.raises(LayoutError, match=words.replace("+", r"\+").replace(".", r"\.")):
        pair(**args)


def test_values_on_the_rule_pass():
    assert pair("n", 0.30, 0.13, 2, "id").area_um2 > 0
    assert pair("p", 0.30, 0.13, 2, "id").area_um2 > 0
    assert R.CNT_A + 2 * R.CNT_C == 300 and R.GAT_A == R.GAT_A1 == R.GAT_A2 == 130


def core(mos_type):
    return devices.mos_row(mos_type, 1.0, 0.13, ["G", "G"], ["S", "D", "S"], name="core").cell


@pytest.mark.parametrize("kind,net,mos_type,rules", [
    ("ptap", "VSS", "n", "Act.b, pSD.d with pSD.c1, pSD.j with pSD.c1, M1.b"),
    ("ntap", "VDD", "p", "Act.b, pSD.c with pSD.d1, pSD.i with pSD.d1, M1.b")])
def test_ring_margin_on_and_under_its_rule(kind, net, mos_type, rules):
    assert ring(core(mos_type), kind, net, margin_nm=400).ports[-1].name == net
    with pytest.raises(LayoutError, match=rf"{kind} ring margin 395 nm is under 400 nm "
                                          rf"\({rules}\)"):
        ring(core(mos_type), kind, net, margin_nm=395)


def test_bad_ring_kind_refused():
    with pytest.raises(LayoutError, match="unknown guard ring kind 'nokit': drawn are ptap, ntap"):
        ring(core("n"), "nokit", "VSS")


@pytest.mark.parametrize("kind,layer", [
    ("ntap", "ndiff"), ("ntap", "ptap"), ("ptap", "pdiff"), ("ptap", "ntap")])
def test_diffusion_of_the_other_well_refused(kind, layer):
    inner = Cell("inner")
    inner.add("one shape", Rect(layer, 0, 0, 1000, 1000))
    with pytest.raises(LayoutError,
                       match=f"inner: {layer} at .* cannot sit inside the {kind} ring"):
        ring(inner, kind, "X")


def test_ntap_ring_inside_a_ptap_ring_passes():
    outer = ring(ring(core("p"), "ntap", "VDD"), "ptap", "VSS")
    assert [p.name for p in outer.ports] == ["VDD", "VSS"]
    with pytest.raises(LayoutError, match="ndiff at .* cannot sit inside the ntap ring"):
        ring(ring(core("n"), "ptap", "VSS"), "ntap", "VDD")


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
# endcap). A ptap ring and its pSD implant add 730 nm a side (margin 400, ring 300, pSD.c1
# 30); an ntap ring and its NWell add 940 nm a side (margin 400, ring 300, NW.e 240).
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
    "pair_id_p_w1_l013_nf2": (940 + strip(6, 130) + 1880, 2135 + 1000 + 440 + 300 + 940 + 245 + 1880),
    "pair_cc_p_w1_l013_nf4": (940 + strip(10, 130) + 1880, 2135 + 1000 + 440 + 300 + 940 + 245 + 1880),
    "pair_cc2_p_w05_l013_nf4": (2 * 1375 + strip(6, 130) + 1880,
                                2 * (2135 + 500 + 440 + 300) + 4 * 470 + 200 + 1880),
    # Mirrors: a G riser (centre at -310 nm) and, with dummies, an S riser one 460 nm pitch
    # further left, so the tracks end 160 nm past it at -930 nm; nothing stands right of the
    # strip. Below it: Gat.c, the 300 nm gap, a track for G, each output and S at a 470 nm
    # pitch, and the 1000 nm bus under the 200 nm S track. Then the 1 um fingers, and above
    # them the gate contact and head (440 nm), the 300 nm gap, the G and S gate tracks and
    # the 45 nm endcap.
    "mirror_n_w1_l05_u2_r1_1_2": (930 + strip(2 + 16, 500) + 1460,
                                  180 + 300 + 3 * 470 + 200 + 1000 + 1000 + 440 + 300
                                  + 470 + 200 + 45 + 1460),
    "mirror_p_w1_l1_u2_r1_2": (930 + strip(2 + 12, 1000) + 1880,
                               180 + 300 + 2 * 470 + 200 + 1000 + 1000 + 440 + 300
                               + 470 + 200 + 45 + 1880),
    "mirror_n_w1_l1_u1_r1_4_d2": (930 + strip(4 + 10, 1000) + 1460,
                                  180 + 300 + 2 * 470 + 200 + 1000 + 1000 + 440 + 300
                                  + 470 + 200 + 45 + 1460),
    # load strips: bodies side by side, 400 nm apart (Sal.c + Sal.d); each body l long with
    # a 430 nm poly head at each end (Rppd.c 200, a 160 nm contact, Cnt.d 70), the Metal1
    # inside the heads; a ptap ring and its pSD add 730 nm a side
    "load_w1_l8_s1": (1000 + 1460, 8000 + 2 * 430 + 1460),
    "load_w05_l7_s1": (500 + 1460, 7000 + 2 * 430 + 1460),
    "load_w1_l4_s2": (2 * 1000 + 400 + 1460, 4000 + 2 * 430 + 1460),
    "load_w1_l8_p2": (2 * 1000 + 400 + 1460, 8000 + 2 * 430 + 1460),
    "load_pair_w1_l8_s1": (2 * 1000 + 400 + 1460, 8000 + 2 * 430 + 1460),
}


def test_every_test_cell_area_against_hand_number():
    from thalcml import testcells
    cells = {c.name: c for c in testcells.cells()}
    assert set(cells) == set(HAND_AREAS)
    for name, (w, h) in HAND_AREAS.items():
        x0, y0, x1, y1 = cells[name].outline_nm()
        assert (x1 - x0, y1 - y0) == (w, h), name
    assert HAND_AREAS["pair_cc2_n_w05_l013_nf4"] == (7570, 10290)
    assert HAND_AREAS["pair_cc_p_w1_l013_nf4"] == (8220, 6940)
    assert HAND_AREAS["pair_cc2_p_w05_l013_nf4"] == (7990, 10710)
    assert HAND_AREAS["mirror_n_w1_l05_u2_r1_1_2"] == (18530, 7005)
    assert HAND_AREAS["mirror_p_w1_l1_u2_r1_2"] == (22430, 6955)
    assert HAND_AREAS["mirror_n_w1_l1_u1_r1_4_d2"] == (22010, 6535)
    assert HAND_AREAS["load_w1_l8_s1"] == (2460, 10320)
    assert HAND_AREAS["load_pair_w1_l8_s1"] == (3860, 10320)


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



def net_shapes(cell, port):
    """Metal1, Via1 and Metal2 shapes of the net labelled `port`, joined by overlap or touch."""
    metal = [r for r in cell.shapes if r.layer in ("m1", "m2", "via1")]

    def joined(a, b):
        stacked = a.layer == b.layer or {a.layer, b.layer} in ({"m1", "via1"}, {"m2", "via1"})
        return stacked and a.x0_nm <= b.x1_nm and b.x0_nm <= a.x1_nm \
            and a.y0_nm <= b.y1_nm and b.y0_nm <= a.y1_nm

    start = next(p.rect for p in cell.ports if p.name == port)
    net, todo = {start}, [start]
    while todo:
        a = todo.pop()
        for b in metal:
            if b not in net and joined(a, b):
                net.add(b)
                todo.append(b)
    return net


def side_run_nm(a, b, reach_nm=500):
    """Length over which two shapes on one layer run side by side closer than reach_nm."""
    if a.layer != b.layer:
        return 0
    x = min(a.x1_nm, b.x1_nm) - max(a.x0_nm, b.x0_nm)
    y = min(a.y1_nm, b.y1_nm) - max(a.y0_nm, b.y0_nm)
    if x > 0 and -reach_nm < y <= 0:
        return x
    if y > 0 and -reach_nm < x <= 0:
        return y
    return 0


def drain_wiring(cell, drain):
    """Metal area of a drain net, and its side runs to each other net (named by role)."""
    nets = {p.name: net_shapes(cell, p.name) for p in cell.ports}
    gate, other = ("GA", "GB") if drain == "DA" else ("GB", "GA")
    role = {gate: "own gate", other: "other gate", "DA": "drain", "DB": "drain"}
    area = sum(r.w_nm * r.h_nm for r in nets[drain] if r.layer != "via1")
    runs = {role.get(n, n): sum(side_run_nm(a, b) for a in nets[drain] for b in shapes)
            for n, shapes in nets.items() if n != drain}
    return area, runs


def test_side_run():
    a = Rect("m2", 0, 0, 1000, 200)
    assert side_run_nm(a, Rect("m2", 300, 695, 2000, 900)) == 700
    assert side_run_nm(a, Rect("m2", 300, 700, 2000, 900)) == 0
    assert side_run_nm(a, Rect("m1", 300, 400, 2000, 600)) == 0
    assert side_run_nm(a, Rect("m2", 1200, 0, 1400, 200)) == 200


def test_drain_nets_are_drawn_alike():
    # Equal drain capacitance needs DA and DB to carry the same metal beside the same
    # neighbours: equal Metal1 and Metal2 area, and equal side runs to every other net.
    from thalcml import testcells
    unlike = {c.name: (drain_wiring(c, "DA"), drain_wiring(c, "DB"))
              for c in testcells.cells() if c.name.startswith("pair_")}
    assert {name: w for name, w in unlike.items() if w[0] != w[1]} == {}


def test_unmatched_drain_straps_are_found():
    # DB's track one pitch below DA's, and no strap matching: DB carries more metal
    row = devices.mos_row("n", 1.0, 0.13, ["GA", "GA", "GB", "GB"], ["S", "DA", "S", "DB", "S"],
                          ["GA", "GB"], ["DA", "DB", "S"])
    for net in ("DA", "DB", "S"):
        row.cell.port(net, row.region_tracks[net])
    for net in ("GA", "GB"):
        row.cell.port(net, row.gate_tracks[net])
    (area_a, runs_a), (area_b, runs_b) = drain_wiring(row.cell, "DA"), drain_wiring(row.cell, "DB")
    assert area_b - area_a == 470 * 210
    assert runs_b["S"] > runs_a["S"]
