"""The phase detector's layout is DRC and LVS clean, its preamplifier's input pair sits in one
guard ring, the box is inside the area row, and the extracted latches hold their rows at the two extreme
crossed corners but those gaps.csv lists."""

from bencheye import gaps, layout, spec
from bencheye.plan import Plan
from bencheye.run import simulate


def test_layout_is_drc_and_lvs_clean(built):
    assert built.drc_count == 0, built.drc_why
    assert built.lvs.match and built.lvs.unique and built.lvs.pins_match
    assert not built.lvs.property_errors


def test_guard_ring_holds_the_preamplifier_pair_and_its_dummies(built):
    assert built.ring.passed, str(built.ring)
    assert "10 found, 10 expected" in str(built.ring)


def test_layout_area_inside_the_spec(bbpd, built):
    limit = spec.parse_limit(spec.load(bbpd.spec).loc["area", "limit"])
    assert limit.holds(built.area_mm2), built.area_mm2


def test_extracted_latches_hold_their_rows_but_the_listed_gaps(bbpd, built, tmp_path):
    """The test session's layout (clean: the tests above), extracted with R and C, in the latch bench at the two
    extreme crossed corners at their extremes of supply and temperature: every row the latch bench
    measures holds but those gaps.csv lists; clock-to-Q, listed for the extraction's wiring capacitance,
    fails at the slow one. (The post-layout datasheet, `make datasheet`, runs every bench on the extraction
    at the nominal condition and every row's worst corner; its link decks take 10 minutes and more each.
    The extraction at tt: test_model.py.)"""
    points = [["ss/Rlo/Clo", 1.62, 125], ["ff/Rhi/Chi", 1.98, -40]]
    plan = Plan("post_ci", ("ss/Rlo/Clo", "ff/Rhi/Chi"), (1.62, 1.98), (125.0, -40.0), 0, 0, 1,
                benches={"latch": {"points": points}, "char": {"points": []}, "cdr": {"points": []},
                         "skew": {"points": []}})
    res = simulate(bbpd, plan, tmp_path, netlist=layout.sim_netlist(built))
    table = spec.load(bbpd.spec)
    listed = {g.figure for g in gaps.load() if g.block == "bbpd"}
    grid = res.grid.assign(value=res.grid.value.astype(float))
    failing = set()
    for key in ("clk_q", "tau", "sens", "swing", "power", "device_limits"):
        limit = spec.parse_limit(table.loc[key, "limit"])
        values = grid[grid.quantity == bbpd.rows[key].quantity].value
        assert len(values) == 2, key
        if not values.map(limit.holds).all():
            failing.add(key)
    assert failing <= listed, (failing - listed, grid.to_string())
    assert "clk_q" in failing
    slow = grid[(grid.quantity == "clk_q") & (grid.corner == "ss/Rlo/Clo")].value.iloc[0]
    assert slow > 150, slow
