"""The five lecture relations as checks against ngspice sweeps of the shipped sky130 devices.

simulate() runs the benches (one ngspice process per deck, in parallel) and returns what they measured;
evaluate() holds those measurements against a hand model and returns one Row per condition. The split
lets a test plant a wrong hand model (n off by 30 %, ln K dropped) on the same simulation and watch
its check fail.
"""

from __future__ import annotations

import argparse
import dataclasses
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np
import pandas as pd

from . import BUILD, DESIGNS, ROOT, cli, ekv
from .errors import BenchError
from .extract import ekv_from_sweeps, ic_from_gm_over_id, n_from_gate_sweep, ut_from_gummel
from .ngspice import Deck, DeckRun, run_decks
from .netlist import device, width
from .xschem import netlist


# ---------------------------------------------------------------- what is simulated
@dataclass(frozen=True)
class Profile:
    """How much to simulate: `short` for make test, `full` for make hand."""

    name: str
    vid_step: float
    mc_samples: int
    vittoz_temps: tuple
    seed: int = 20261216


SHORT = Profile("short", vid_step=0.005, mc_samples=60, vittoz_temps=(-40, 0, 27, 85, 125))
FULL = Profile("full", vid_step=0.002, mc_samples=400, vittoz_temps=tuple(range(-40, 126, 15)))
PROFILES = {p.name: p for p in (SHORT, FULL)}

TEMP = 27
VDD = 1.8
VDDS = (1.62, 1.8, 1.98)

# 1, 2: the pair of the transfer check (long channel, so that EKV holds into strong inversion)
PAIR = dict(w=10, l=2, w_tail=40, l_tail=2, vcm=1.3, vid_max=0.6)
IC_TARGETS = (0.002, 1.0, 30.0)  # weak, moderate, strong; the IC actually reached is re-extracted
# 3: Monte Carlo sizes (W, L) in um; the last is held out of the fit and predicted
MC_FIT_SIZES = ((1, 0.5), (4, 0.5), (2, 2), (8, 2))
MC_HELD_OUT = (4, 1)
MC_IC = (0.05, 10.0)
# 4: CMRR pair in weak inversion, a short tail of finite Y_0, planted width mismatch eps
CMRR = dict(w=10, l=2, w_tail=10, l_tail=0.5, vcm=1.0, ic=0.05, frequency=1e3)
CMRR_EPS = (0.01, 0.03, 0.1)
# 5: the Vittoz reference of designs/vittoz, output mirror into a bench source
VITTOZ = dict(vout=0.5, vr_bias=0.06, m1="XM1", m3="XM3", r="XR1", m4="XM4", m5="XM5")

# bands: how far the shipped devices may stray from the hand relation (reasons in reports/hand.md)
BAND_TRANSFER = 0.03  # max |i_od error|, absolute, over |i_od| <= 0.9
BAND_LINEAR = 0.10  # relative
MC_MODEL_BAND = 0.10  # relative, on top of the sampling uncertainty of sigma
BAND_CMRR = 0.15  # relative
BAND_VITTOZ_ABS = 0.30  # relative, I against U_T ln K / R
BAND_VITTOZ_SHAPE = 0.05  # relative, (I R / U_T) over T and VDD against its value at 27 C, 1.8 V


@dataclass
class Sims:
    profile: Profile
    runs: dict[str, DeckRun]
    context: dict = field(default_factory=dict)


def _ispec_square(run: DeckRun, w: float, l: float) -> float:
    ut = ut_from_gummel(*_cols(run.table("gummel_0"), "v(e)", "ic"))
    return ekv_from_sweeps(*_cols(run.table("gate_0"), "v(g)", "id"), ut, w, l).ispec_square


def _cols(frame: pd.DataFrame, *names: str):
    missing = [n for n in names if n not in frame.columns]
    if missing:
        raise BenchError(f"columns {missing} missing from a sweep (have {list(frame.columns)})")
    return [frame[n].to_numpy(float) for n in names]


def simulate(profile: Profile = SHORT, build: Path = BUILD / "hand", corner: str = "tt") -> Sims:
    build = Path(build)
    vittoz_net = netlist(DESIGNS / "vittoz/vittoz.sch", build / "netlists")
    r, m1, m3 = (device(vittoz_net, VITTOZ[k]) for k in ("r", "m1", "m3"))
    first = run_decks(
        [
            Deck("extract", "extract.spice.j2", corner, dict(temps=[TEMP], w=PAIR["w"], l=PAIR["l"], vs=0.0, vds=1.0)),
            Deck("vittoz", "vittoz.spice.j2", corner, dict(
                netlist=vittoz_net, vout=VITTOZ["vout"], vr_bias=VITTOZ["vr_bias"], r_w=width(r), r_l=r["L"], m1=m1, m3=m3,
                vdd_nominal=VDD,
                temps=list(profile.vittoz_temps), vdds=list(VDDS))),
        ],
        build,
    )
    isq = _ispec_square(first["extract"], PAIR["w"], PAIR["l"])
    pairs = [dict(w=w, l=l, ib=ic * isq * w / l) for ic in MC_IC for (w, l) in (*MC_FIT_SIZES, MC_HELD_OUT)]
    second = run_decks(
        [
            Deck("diffpair", "diffpair.spice.j2", corner, dict(
                temp=TEMP, vdd=VDD, vid_step=profile.vid_step,
                itails=[2 * ic * isq * PAIR["w"] / PAIR["l"] for ic in IC_TARGETS], **PAIR)),
            Deck("offset_mc", "offset_mc.spice.j2", corner + "_mm", dict(
                temp=TEMP, vdd=VDD, vcm=1.2, pairs=pairs, servo_gain=1e3, seed=profile.seed,
                samples=profile.mc_samples)),
            Deck("cmrr", "cmrr.spice.j2", corner, dict(
                temp=TEMP, vdd=VDD, eps=list(CMRR_EPS),
                itail=2 * CMRR["ic"] * isq * CMRR["w"] / CMRR["l"],
                **{k: v for k, v in CMRR.items() if k != "ic"})),
        ],
        build,
    )
    context = dict(ispec_square=isq, mc_pairs=pairs, vittoz_netlist=vittoz_net)
    return Sims(profile, {**first, **second}, context)


# ---------------------------------------------------------------- the hand model
@dataclass(frozen=True)
class HandModel:
    """The relations a check predicts with. The default is the lecture's; tests plant wrong ones."""

    n_scale: float = 1.0  # multiplies every extracted n (1.3 = "n off by 30 %")
    iod_from_vid: Callable = ekv.iod_from_vid
    linear_range: Callable = ekv.weak_inversion_linear_range
    sigma_vos: Callable = ekv.sigma_vos
    ib_over_gm: Callable = ekv.ib_over_gm
    cmrr: Callable = ekv.cmrr
    gm: Callable = ekv.gm_one_device
    vittoz_current: Callable = ekv.vittoz_current


@dataclass
class Row:
    check: str
    quantity: str
    measured: float
    predicted: float
    error: float
    band: float

    @property
    def passed(self) -> bool:
        return bool(np.isfinite(self.error) and abs(self.error) <= self.band)

    def as_dict(self) -> dict:
        return {**dataclasses.asdict(self), "pass": self.passed}


def _relative(measured: float, predicted: float) -> float:
    return (measured - predicted) / predicted


def _pair_bias(run: DeckRun, k: int, ib: float, ut: float, n_scale: float):
    """n and IC_q of the pair's devices from the lone device at the same source voltage and current:
    n from the weak-inversion slope, I_spec as the median of I_D/IC within 0.3..3 times I_b."""
    vg, i_d = _cols(run.table(f"gate_{k}"), "v(gx)", "id")
    n = n_from_gate_sweep(vg, i_d, ut)
    ic = ic_from_gm_over_id(np.gradient(np.log(np.abs(i_d)), vg), n, ut)
    window = (i_d > 0.3 * ib) & (i_d < 3.0 * ib)
    if window.sum() < 3:
        raise BenchError(f"lone-device sweep gate_{k} does not cover I_b = {ib:.3g} A {run.where()}")
    ispec = float(np.median(i_d[window] / ic[window]))
    return n * n_scale, ib / ispec


def _ut(sims: Sims) -> float:
    return ut_from_gummel(*_cols(sims.runs["extract"].table("gummel_0"), "v(e)", "ic"))


def check_transfer(sims: Sims, model: HandModel) -> list[Row]:
    """1. i_od(v_id) in every inversion region, against DC sweeps of a pair with a transistor tail."""
    run, ut, rows = sims.runs["diffpair"], _ut(sims), []
    for k in range(int(run.scalar("cases"))):
        vid, i1, i2 = _cols(run.table(f"pair_{k}"), "v(id)", "i1", "i2")
        iod = (i1 - i2) / (i1 + i2)
        ib = float(np.interp(0.0, vid, (i1 + i2) / 2))
        n, ic_q = _pair_bias(run, k, ib, ut, model.n_scale)
        predicted = model.iod_from_vid(vid, n, ut, ic_q)
        useful = np.abs(iod) <= 0.9
        worst = np.flatnonzero(useful)[np.argmax(np.abs(predicted - iod)[useful])]
        region = "weak" if ic_q < 0.1 else "strong" if ic_q > 10 else "moderate"
        rows.append(Row("1 pair transfer", f"i_od at V_id={vid[worst]*1e3:+.0f} mV, IC_q={ic_q:.3g} ({region})",
                        iod[worst], predicted[worst], iod[worst] - predicted[worst], BAND_TRANSFER))
    return rows


def check_linear_range(sims: Sims, model: HandModel) -> list[Row]:
    """2. The weak-inversion linear range 4 n U_T: V_id span between i_od = -tanh(1) and +tanh(1)."""
    run, ut = sims.runs["diffpair"], _ut(sims)
    vid, i1, i2 = _cols(run.table("pair_0"), "v(id)", "i1", "i2")
    iod = (i1 - i2) / (i1 + i2)
    span = np.interp(np.tanh(1.0), iod, vid) - np.interp(-np.tanh(1.0), iod, vid)
    ib = float(np.interp(0.0, vid, (i1 + i2) / 2))
    n, ic_q = _pair_bias(run, 0, ib, ut, model.n_scale)
    predicted = model.linear_range(n, ut)
    return [Row("2 WI linear range", f"V_id span for |i_od| <= tanh(1) [V], n={n:.3f}, IC_q={ic_q:.3g}",
                span, predicted, _relative(span, predicted), BAND_LINEAR)]


def offset_fit(sims: Sims, model: HandModel):
    """Fit A_VT and A_beta (least squares on sigma^2 W L = A_VT^2 + (I_b/G_m)^2 A_beta^2, both >= 0)."""
    from scipy.optimize import nnls

    run, ut = sims.runs["offset_mc"], _ut(sims)
    pairs = sims.context["mc_pairs"]
    samples = run.samples("offsets", [f"p{k}" for k in range(len(pairs))])
    sigma = samples.drop(columns="sample").std(ddof=1).to_numpy()
    n = n_from_gate_sweep(*_cols(sims.runs["extract"].table("gate_0"), "v(g)", "id"), ut) * model.n_scale
    isq = sims.context["ispec_square"]
    table = pd.DataFrame(pairs).assign(sigma=sigma)
    table["ib_gm"] = [model.ib_over_gm(n, ut, p["ib"] / (isq * p["w"] / p["l"])) for p in pairs]
    table["held_out"] = [(p["w"], p["l"]) == MC_HELD_OUT for p in pairs]
    fit = table[~table.held_out]
    design = np.column_stack([np.ones(len(fit)), fit.ib_gm**2])
    coef, _ = nnls(design, (fit.sigma**2 * fit.w * fit.l).to_numpy())
    return float(np.sqrt(coef[0])), float(np.sqrt(coef[1])), table, len(samples)


def check_offset(sims: Sims, model: HandModel) -> list[Row]:
    """3. sigma(V_os) predicted at a size held out of the fit."""
    a_vt, a_beta, table, count = offset_fit(sims, model)
    band = 3.0 / np.sqrt(2.0 * (count - 1)) + MC_MODEL_BAND
    rows = []
    for _, p in table[table.held_out].iterrows():
        predicted = model.sigma_vos(p.w, p.l, a_vt, a_beta, p.ib_gm)
        rows.append(Row("3 offset sigma", f"sigma(V_os) [V], held-out W={p.w:g} L={p.l:g}, I_b={p.ib:.3g} A, "
                        f"{count} samples", p.sigma, predicted, _relative(p.sigma, predicted), band))
    return rows


def check_cmrr(sims: Sims, model: HandModel) -> list[Row]:
    """4. CMRR = 2 n G_m / (Y_0 eps_gm) with a planted width mismatch; at vid = 0, G_m1/G_m2 = 1 + eps in
    every inversion region (same V_P - V_S, I_spec scaled), so eps_gm = 2 eps/(2 + eps)."""
    run, ut, rows = sims.runs["cmrr"], _ut(sims), []
    for k, eps in enumerate(CMRR_EPS):
        i1, i2, y0 = (run.scalar(f"{q}_{k}") for q in ("i1", "i2", "y0"))
        measured = run.scalar(f"gdm_{k}") / run.scalar(f"gcm_{k}")
        ib = (i1 + i2) / 2
        n, ic_q = _pair_bias(run, k, ib, ut, model.n_scale)
        eps_gm = 2 * eps / (2 + eps)
        predicted = model.cmrr(n, model.gm(ib, n, ut, ic_q), y0, eps_gm)
        rows.append(Row("4 CMRR", f"CMRR at {CMRR['frequency']:.0f} Hz, eps_gm={eps_gm:.3g}, Y_0={y0:.3g} S",
                        measured, predicted, _relative(measured, predicted), BAND_CMRR))
    return rows


def vittoz_table(sims: Sims, model: HandModel) -> pd.DataFrame:
    run = sims.runs["vittoz"]
    net = sims.context["vittoz_netlist"]
    m1, m3, m4, m5 = (device(net, VITTOZ[k]) for k in ("m1", "m3", "m4", "m5"))
    k_ratio = _aspect(m3) / _aspect(m1)
    mirror = _aspect(m5) / _aspect(m4)  # output mirror M5:M4 of the reference branch
    rows = []
    for j, temp in enumerate(sims.profile.vittoz_temps):
        ut = ut_from_gummel(*_cols(run.table(f"gummel_{j}"), "v(e)", "ic"))
        r = run.scalar(f"rlone_{j}")
        for i, vdd in enumerate(VDDS):
            rows.append(dict(temp=temp, vdd=vdd, ut=ut, r=r, k=k_ratio, measured=run.scalar(f"iout_{i}_{j}"),
                             source_slope=run.scalar(f"vr_equal_{j}") / (ut * np.log(k_ratio)),
                             mirror=mirror, predicted=mirror * model.vittoz_current(ut, k_ratio, r)))
    return pd.DataFrame(rows)


def _aspect(dev: dict) -> float:
    return dev["W"] * dev["m"] / dev["L"]


def check_vittoz(sims: Sims, model: HandModel) -> list[Row]:
    """5. I = U_T ln K / R over -40..125 C and 1.62..1.98 V: absolute, and its shape over T and VDD."""
    table = vittoz_table(sims, model)
    ratio = table.measured / table.predicted
    ref = ratio[(table.temp == TEMP) & (table.vdd == VDD)]
    ref = float(ref.iloc[0]) if len(ref) else float(ratio.median())
    rows = []
    for (_, t), q in zip(table.iterrows(), ratio):
        rows.append(Row("5 Vittoz current", f"I [A] at {t.temp:g} C, {t.vdd:g} V (K={t.k:g}, R={t.r:.4g} ohm, out mirror {t.mirror:g}:1)",
                        t.measured, t.predicted, _relative(t.measured, t.predicted), BAND_VITTOZ_ABS))
        rows.append(Row("5 Vittoz current", f"I R/(U_T ln K) at {t.temp:g} C, {t.vdd:g} V against 27 C, 1.8 V",
                        q, ref, _relative(q, ref), BAND_VITTOZ_SHAPE))
    return rows


CHECKS = (check_transfer, check_linear_range, check_offset, check_cmrr, check_vittoz)


def evaluate(sims: Sims, model: HandModel = HandModel()) -> list[Row]:
    return [row for check in CHECKS for row in check(sims, model)]


def summary(rows: list[Row]) -> pd.DataFrame:
    """One row per relation: its worst condition (largest |error|/band); it passes only if all pass."""
    out = []
    for check in dict.fromkeys(r.check for r in rows):
        mine = [r for r in rows if r.check == check]
        worst = max(mine, key=lambda r: abs(r.error) / r.band if np.isfinite(r.error) else np.inf)
        out.append({**worst.as_dict(), "pass": all(r.passed for r in mine)})
    return pd.DataFrame(out, columns=["check", "quantity", "measured", "predicted", "error", "band", "pass"])


# ---------------------------------------------------------------- reports
def plots(sims: Sims, outdir: Path) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    outdir.mkdir(parents=True, exist_ok=True)
    model, run, ut = HandModel(), sims.runs["diffpair"], _ut(sims)
    fig, ax = plt.subplots(figsize=(6, 4))
    for k in range(int(run.scalar("cases"))):
        vid, i1, i2 = _cols(run.table(f"pair_{k}"), "v(id)", "i1", "i2")
        n, ic_q = _pair_bias(run, k, float(np.interp(0.0, vid, (i1 + i2) / 2)), ut, 1.0)
        ax.plot(vid, (i1 - i2) / (i1 + i2), label=f"ngspice IC_q={ic_q:.2g}")
        ax.plot(vid, model.iod_from_vid(vid, n, ut, ic_q), "k--", lw=0.8)
    ax.set(xlabel="V_id [V]", ylabel="i_od", title="Pair transfer: ngspice (solid) vs EKV (dashed)")
    ax.legend(fontsize=7)
    fig.savefig(outdir / "pair_transfer.png", dpi=120, bbox_inches="tight")
    plt.close(fig)

    a_vt, a_beta, table, _ = offset_fit(sims, model)
    fig, ax = plt.subplots(figsize=(6, 4))
    x = 1 / np.sqrt(table.w * table.l)
    ax.scatter(x, table.sigma * 1e3, c=np.where(table.held_out, "r", "b"))
    pred = [model.sigma_vos(p.w, p.l, a_vt, a_beta, p.ib_gm) for _, p in table.iterrows()]
    ax.scatter(x, np.array(pred) * 1e3, marker="x", c="k")
    ax.set(xlabel="1/sqrt(WL) [1/um]", ylabel="sigma(V_os) [mV]",
           title=f"Pelgrom fit A_VT={a_vt*1e3:.2f} mV um, A_beta={a_beta*100:.2f} %um (red: held out)")
    fig.savefig(outdir / "offset_sigma.png", dpi=120, bbox_inches="tight")
    plt.close(fig)

    vt = vittoz_table(sims, model)
    fig, ax = plt.subplots(figsize=(6, 4))
    for vdd, part in vt.groupby("vdd"):
        ax.plot(part.temp, part.measured * 1e6, "o-", label=f"ngspice {vdd} V")
    first = vt[vt.vdd == VDDS[0]]
    ax.plot(first.temp, first.predicted * 1e6, "k--", label="U_T ln K / R(T)")
    ax.set(xlabel="T [C]", ylabel="I [uA]", title="Vittoz reference current")
    ax.legend(fontsize=7)
    fig.savefig(outdir / "vittoz_current.png", dpi=120, bbox_inches="tight")
    plt.close(fig)


def write_reports(sims: Sims, rows: list[Row], outdir: Path, markdown: Path | None) -> pd.DataFrame:
    outdir.mkdir(parents=True, exist_ok=True)
    table = summary(rows)
    table.to_csv(outdir / "hand.csv", index=False)
    pd.DataFrame([r.as_dict() for r in rows]).to_csv(outdir / "hand_detail.csv", index=False)
    if markdown is not None:
        a_vt, a_beta, _, count = offset_fit(sims, HandModel())
        vt = vittoz_table(sims, HandModel())
        lines = [
            "# Hand relations against ngspice",
            "",
            f"Written by `make hand` (profile `{sims.profile.name}`, corner tt, seed {sims.profile.seed}). "
            "One row per relation: its worst condition, passing only if every condition passes "
            "(all conditions: build/reports/hand_detail.csv).",
            "",
            "| check | quantity (worst) | measured | predicted | error | band | pass |",
            "| --- | --- | --- | --- | --- | --- | --- |",
            *[f"| {r.check} | {r.quantity} | {r.measured:.4g} | {r.predicted:.4g} | {r.error:+.3g} | {r.band:.3g} | "
              f"{'yes' if r['pass'] else 'NO'} |" for _, r in table.iterrows()],
            "",
            "## Fitted mismatch (nfet_01v8, tt_mm)",
            "",
            f"- A_VT = {a_vt*1e3:.2f} mV*um, A_beta = {a_beta*100:.3f} %*um, from {count} samples of "
            f"{len(MC_FIT_SIZES)} sizes x {len(MC_IC)} inversion levels; held out: W={MC_HELD_OUT[0]} L={MC_HELD_OUT[1]}.",
            f"- Extracted at 27 C: U_T = {_ut(sims)*1e3:.3f} mV (pnp_05v5 Gummel slope), "
            f"I_spec per square = {sims.context['ispec_square']*1e6:.3f} uA (W={PAIR['w']} L={PAIR['l']}, V_S = 0).",
            f"- Vittoz: measured/predicted current from {vt.measured.div(vt.predicted).min():.3f} to "
            f"{vt.measured.div(vt.predicted).max():.3f} over {len(vt)} conditions. The 1:K pair of its own "
            f"devices, outside the loop, balances at V_R = {vt.source_slope.min():.3f} to "
            f"{vt.source_slope.max():.3f} x U_T ln K over temperature (BSIM4's source-referred slope factor; "
            "1 in the hand model).",
            "",
            "## Methods and bands",
            "",
            (ROOT / "docs/hand_methods.md").read_text().strip(),
            "",
        ]
        markdown.write_text("\n".join(lines))
    return table


def _main(argv) -> int:
    from . import preflight

    preflight.check([], {"simulate"}, [])
    parser = argparse.ArgumentParser(description="Check the lecture relations against ngspice")
    parser.add_argument("--profile", choices=sorted(PROFILES), default="full")
    parser.add_argument("--build", type=Path, default=BUILD / "hand")
    parser.add_argument("--reports", type=Path, default=BUILD / "reports")
    parser.add_argument("--markdown", type=Path, default=None, help="also write the committed summary here")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        sims = simulate(PROFILES[args.profile], args.build)
        rows = evaluate(sims)
        table = write_reports(sims, rows, args.reports, args.markdown)
        plots(sims, args.reports)
    except BenchError as exc:
        print(f"bench-eye: {exc}", file=sys.stderr)
        return 2
    with pd.option_context("display.width", 200, "display.max_colwidth", 80):
        print(table.to_string(index=False))
    print(f"{int(table['pass'].sum())} of {len(table)} relations pass; {time.time() - start:.0f} s; "
          f"{args.reports / 'hand.csv'}")
    return 0 if table["pass"].all() else 1


def main(argv=None) -> int:
    return cli.main(_main, argv)


if __name__ == "__main__":
    sys.exit(main())
