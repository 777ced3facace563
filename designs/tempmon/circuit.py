"""The temperature monitor's devices as the hand design sizes them: one table that design.py's
spice() writes as a subcircuit and that tests/test_design.py holds the drawn schematic to.

Each entry: instance name (as in tempmon.sch), model (sky130_fd_pr__ stripped), nodes in the symbol's
pin order (MOS: d g s b; resistor: M P B; pnp: c b e), and sizes (um; m = parallel units)."""

from __future__ import annotations

PINS = ("VDD", "VSS", "VBE1", "VBE8")


def devices(s) -> list[tuple]:
    """s: design.Sizes."""
    n, nl, p = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"
    out = [
        # start-up: RSU pulls xs up, MC1/MC2 clamp it at two nfet diode drops, MS1 injects into the
        # core while xs is high, MS3 (a copy of MN1) pulls xs down once the core carries current
        ("RSU", "res_xhigh_po_0p35", ("xs", "VDD", "VSS"), dict(L=s.l_rsu)),
        ("MC1", n, ("xs", "xs", "xc", "VSS"), dict(W=1, L=1, m=1)),
        ("MC2", n, ("xc", "xc", "VSS", "VSS"), dict(W=1, L=1, m=1)),
        ("MS1", n, ("vp", "xs", "vn", "VSS"), dict(W=s.w_ms1, L=s.l_ms1, m=1)),
        ("MS3", n, ("xs", "vn", "VSS", "VSS"), dict(W=s.w_n, L=s.l_n, m=s.m_ms3)),
        # the PTAT core (Vittoz, K = 8): MN1 diode, MN3 (8 units) on R1, cascoded by MN3C (gate at vn);
        # the pfet mirror MP4 (diode) / MP2, MP2 cascoded by MP2C (gate at vp)
        ("MP2", p, ("y2", "vp", "VDD", "VDD"), dict(W=s.w_p, L=s.l_p, m=1)),
        ("MP2C", p, ("vn", "vp", "y2", "VDD"), dict(W=s.w_pc, L=s.l_pc, m=1)),
        ("MN1", n, ("vn", "vn", "VSS", "VSS"), dict(W=s.w_n, L=s.l_n, m=1)),
        ("MP4", p, ("vp", "vp", "VDD", "VDD"), dict(W=s.w_p, L=s.l_p, m=1)),
        ("MN3C", nl, ("vp", "vn", "x3", "VSS"), dict(W=s.w_nc, L=s.l_nc, m=1)),
        ("MN3", n, ("x3", "vn", "vr", "VSS"), dict(W=s.w_n, L=s.l_n, m=s.k_vittoz)),
        ("R1", "res_high_po_0p35", ("VSS", "vr", "VSS"), dict(L=s.l_r1)),
        # the bias of the output mirror: MN5 (k_bias copies of MN1), cascoded by MN5C, into the
        # self-cascoded pfet diode MD/MDC
        ("MN5", n, ("x5", "vn", "VSS", "VSS"), dict(W=s.w_n, L=s.l_n, m=s.k_bias)),
        ("MN5C", nl, ("vg", "vn", "x5", "VSS"), dict(W=s.w_nc, L=s.l_nc, m=s.k_bias)),
        ("MD", p, ("dd", "vg", "VDD", "VDD"), dict(W=s.w_d, L=s.l_out, m=s.k_bias)),
        ("MDC", p, ("vg", "vg", "dd", "VDD"), dict(W=s.w_oc, L=s.l_oc, m=s.k_bias)),
        # the matched output legs: two series pfets (the current is set here) and a cascode each
        ("MA2", p, ("a1", "vg", "VDD", "VDD"), dict(W=s.w_out, L=s.l_out, m=1)),
        ("MA1", p, ("ac", "vg", "a1", "VDD"), dict(W=s.w_out, L=s.l_out, m=1)),
        ("MAC", p, ("VBE1", "vg", "ac", "VDD"), dict(W=s.w_oc, L=s.l_oc, m=1)),
        ("MB2", p, ("b1", "vg", "VDD", "VDD"), dict(W=s.w_out, L=s.l_out, m=1)),
        ("MB1", p, ("bc", "vg", "b1", "VDD"), dict(W=s.w_out, L=s.l_out, m=1)),
        ("MBC", p, ("VBE8", "vg", "bc", "VDD"), dict(W=s.w_oc, L=s.l_oc, m=1)),
        # the bipolar array: Q1 one unit, Q8 p units, the dummies of the ring around the 3 x 3 core
        ("Q1", "pnp_05v5_W3p40L3p40", ("VSS", "VSS", "VBE1"), dict(m=1)),
        ("Q8", "pnp_05v5_W3p40L3p40", ("VSS", "VSS", "VBE8"), dict(m=s.p)),
        ("QD", "pnp_05v5_W3p40L3p40", ("VSS", "VSS", "VSS"), dict(m=s.dummies)),
    ]
    return out
