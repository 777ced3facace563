"""The phase detector's Verilog-A model (views/bbpd_va.va) fitted to its R+C extracted layout, and checked.

The model (the equations are in the .va's header): the clock through two poles (the buffer's delay), a
smooth clock weight; the input through the preamplifier's pole with the offset and the kick-back
hysteresis; six latches as continuous-time states that track on one clock phase and regenerate on the
other (data, edge and retiming flip-flops); the XORs as products of tanh(); CML outputs through rout.

Fit (regenerate(), one parameter set per condition of MODEL_AT into views/bbpd_va.lib):
- read off the extracted netlist, not fitted: the offset and the hysteresis (the latch bench's decision
  thresholds), the regeneration time constant (tau: thold = tau (greg - 1)), the swing (the latch bench's
  settled UP/DN level), the supply current (its toggle run), and from benches/model_fit.spice.j2 the output
  resistance and capacitance of a leg and the data pins' capacitance (AC at the operating point);
- fitted, by Newton steps on the model simulated in the same bench: the clock's delay tck and the latches'
  tracking time constant ttrack, to the data flip-flop's sampling instant (the data transition time, after
  the clock's crossing at the pins, where its decision flips: the clock as the char bench makes it, data
  shaped like the link's at the detector's input) and to its clock-to-Q at +-50 mV with that clock.
  ain, tpa, greg, gtrk, gx, vck and wck are not separately observable at the pins: fixed (FIXED).

Check (check()): the extracted netlist and the model, each in the block's own benches (the model as a
wrapper netlist whose subcircuit bbpd instantiates the OSDI model), at CHECK_AT:
- char (the phase sweep through the link, transistor-level driver, channel and CTLE): the characteristic's
  zero crossing (the phase where the average UP - DN per bin changes sign, measure.characteristic) within
  TOL_ZERO_UI, and the dead zone (measure.dead_zone) within TOL_DEAD_UI of the extraction's;
- latch: the data flip-flop's clock-to-Q at 50 mV within TOL_CLK_Q (relative), its swing and supply current
  within TOL_LEVEL, its decision threshold within TOL_VOS.
Tolerances: 0.05 UI is the pd_dead row itself and one bin of the characteristic (BIN): a model that
places the switching point a bin off would move a clock recovery loop's lock point, and the dead zone,
by as much as the row allows the whole detector; 20 % of clock-to-Q (about 25 ps at tt) is the model's tolerance and
is a third of the margin to the 150 ps row, so a design decision taken on the model holds on the layout.
"""

from __future__ import annotations

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from bencheye import layout, proc
from bencheye.block import load
from bencheye.errors import BenchError
from bencheye.ngspice import Deck, run_decks
from bencheye.pdk import corner_label
from bencheye.plan import Plan
from bencheye.run import common_params, grid_decks

HERE = Path(__file__).resolve().parent
VA = HERE / "views" / "bbpd_va.va"
MODELS = HERE / "views" / "bbpd_va.lib"
BENCHES = HERE / "benches"
CELL = "bbpd"
MODULE = "bbpd_va"
PINS = "VDD VSS DINP DINN CKP CKN UPP UPN DNP DNN DOUTP DOUTN"

# tt and the two extreme crossed corners (the slowest and the fastest of the link's plan)
MODEL_AT = (("tt", 1.8, 27), ("ss/Rlo/Clo", 1.62, 125), ("ff/Rhi/Chi", 1.98, -40))
CHECK_AT = MODEL_AT  # make views: all three; the tests hold tt (a link deck on the extraction is the cost)
TOL_ZERO_UI = 0.05  # the characteristic's zero crossing, model less extraction
TOL_DEAD_UI = 0.05  # the dead zone, model less extraction (the pd_dead row's own width)
TOL_CLK_Q = 0.20  # clock-to-Q at 50 mV, relative
TOL_LEVEL = 0.05  # UP/DN swing and power, relative: read off the extraction, so they must come back
TOL_VOS = 0.5  # mV: the model's decision threshold against the extraction's (read off it, so it must come back;
# a tenth of the offset row's 5 mV sigma)

# the fit bench (benches/model_fit.spice.j2): the char bench's clock, data shaped like the link's at the
# detector's input (the extracted char run at tt: levels about +-0.1 V, 0.53 V/ns at the crossings)
FIT_BENCH = dict(ui=1e-9, ck_sharp=4.0, ap_amp=0.1, ap_slope=0.5e9, ap_range=0.4, v_step=0.05, d_edge=60e-12,
                 n_tog=10, t_step=2e-12)
N_AP_EXTRACTED = 9  # halvings of +-0.4 UI: 1.6 ps, a six-hundredth of a UI
N_AP_MODEL = 16  # the model is cheap: fine enough for Newton steps
FIXED = dict(ain=10.0, tpa=30e-12, vck=0.1, wck=0.15, greg=3.0, gtrk=2.0, gx=3.0, tn=1e-12)
FIT_KEYS = ("tck", "ttrack", "thold")
START = dict(tck=25e-12, ttrack=15e-12)  # thold starts at tau (greg - 1)
FD_STEP = 0.05  # the Jacobian's step in the parameters' logs
FIT_TOL_AP = 10.0  # ps: the fit's end, the model's sampling instant against the extraction's, a fifth of the
# check's 0.05 UI at 1 Gb/s (TOL_ZERO_UI): the model's sampling instant moves in steps of a few ps with its
# parameters (its decision is read on the transient's time grid), so a tighter end is not reached reliably
FIT_TOL_CLK_Q = 0.05  # clock-to-Q within 5 % of the extraction's, a quarter of the check's TOL_CLK_Q
FIT_TOL_TAU = 0.10  # and tau within 10 % (the model's regeneration is one pole, read through the same
# bench; tau enters no check, clock-to-Q at 50 mV does)
CARD_KEYS = ("voff", "hyst", "ain", "tpa", "vck", "tck", "wck", "ttrack", "greg", "thold", "gtrk", "gx", "swing",
             "rout", "cout", "cin", "idd")


def block():
    return load("bbpd")


def model_name(point) -> str:
    corner, vdd, temp = point
    return f"{MODULE}_{corner.replace('/', '_')}_{vdd:g}v_{temp:g}c".replace(".", "p").replace("-", "m")


def compile_model(build: Path) -> Path:
    """openvaf views/bbpd_va.va -> build/.../bbpd_va.osdi (never committed)."""
    exe = shutil.which("openvaf")
    if exe is None:
        raise BenchError("openvaf not found on PATH: it compiles the Verilog-A model")
    build = Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    out = build / f"{MODULE}.osdi"
    out.unlink(missing_ok=True)
    done = proc.run([exe, str(VA), "-o", str(out)], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                    timeout=300, what="openvaf")
    if not out.is_file():
        raise BenchError(f"openvaf did not compile {VA}: {done.stdout}{done.stderr}")
    return out


def card(name: str, params: dict) -> str:
    return f".model {name} {MODULE} " + " ".join(f"{k}={params[k]:.6g}" for k in CARD_KEYS)


def read_models(text: str) -> dict[str, dict]:
    out = {}
    for name, body in re.findall(rf"^\.model (\S+) {MODULE} (.*)$", text, re.MULTILINE):
        out[name] = {k: float(v) for k, v in re.findall(r"(\w+)=(\S+)", body)}
    if not out:
        raise BenchError(f"no .model cards of {MODULE}")
    return out


def wrapper(models_text: str, point, folder: Path, osdi: Path, name: str | None = None) -> Path:
    """A netlist that defines subcircuit bbpd (the block's pins) as the model for one condition; it loads
    the OSDI library itself (pre_osdi in its own .control), so any bench that includes it runs the model."""
    cardname = model_name(point)
    found = re.search(rf"^\.model {cardname} {MODULE} .*$", models_text, re.MULTILINE)
    if found is None:
        raise BenchError(f"no model {cardname} in the model cards")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name or cardname}.spice"
    path.write_text(f"* {CELL} as its Verilog-A model at {' '.join(map(str, point))}\n"
                    f".control\npre_osdi {Path(osdi).resolve()}\n.endc\n{found.group(0)}\n"
                    f".subckt {CELL} {PINS}\nN1 {PINS} {cardname}\n.ends {CELL}\n")
    return path


# ---------------------------------------------------------------- the benches
def fit_deck(netlist: Path, point, prefix: str, model: bool) -> Deck:
    b = block()
    corner, vdd, temp = point
    p = b.params
    return Deck(f"{prefix}_fit_{model_name(point)}", "model_fit.spice.j2", corner, dict(
        netlist=netlist, models=not model, vdd=vdd, temp=temp, ck_cm_drop=p["ck_cm_drop"], ck_swing=p["ck_swing"],
        din_cm_drop=p["din_cm_drop"], c_load=p["c_load"], n_ap=N_AP_MODEL if model else N_AP_EXTRACTED, **FIT_BENCH),
        folder=b.template_folders)


def bench_decks(bench: str, netlist: Path, point, prefix: str) -> list[Deck]:
    """The block's own bench at one condition on `netlist`, as the engine fills it."""
    b = block()
    plan = Plan("model", (point[0],), (float(point[1]),), (float(point[2]),), 0, 0, 1, {},
                {name: {"points": [list(point)] if name == bench else []} for name in b.benches})
    decks, _ = grid_decks(b, plan, common_params(b, plan, Path(netlist)), benches=[bench])
    for deck in decks:
        deck.name = f"{prefix}_{bench}_{model_name(point)}"
    return decks


@dataclass
class Fit:
    """What benches/model_fit.spice.j2 read at one condition."""
    point: tuple
    idd: float
    rout: float
    cout_total: float
    cin: float
    ap_rise: float  # s: the sampling instant after the clock's crossing (a rising data transition)
    ap_fall: float
    clk_q: float  # s: the slowest DOUT transition after a rising clock edge, +-50 mV

    @property
    def aperture(self) -> float:
        return (self.ap_rise + self.ap_fall) / 2


def _crossings(t, v, rising=None):
    s = np.signbit(v)
    k = np.flatnonzero(s[:-1] != s[1:])
    if rising is not None:
        k = k[(v[k + 1] > v[k]) == rising]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def fit_result(run) -> Fit:
    d = run.table("tog")
    t, ui = d.time.to_numpy(), FIT_BENCH["ui"]
    ck = _crossings(t, d.vck.to_numpy(), rising=True)
    q = _crossings(t, d.vq.to_numpy())
    cq = []
    for tc in ck[ck > 2.5 * ui]:
        after = q[(q > tc) & (q < tc + ui)]
        cq.append(after[0] - tc if len(after) else ui)
    if len(cq) < 4:
        raise BenchError(f"the fit bench's toggle run shows {len(cq)} rising clock edges {run.where()}")
    deck = run.deck
    return Fit((deck.corner, deck.params["vdd"], deck.params["temp"]), run.scalar("idd"), run.scalar("rout"),
               run.scalar("cout_total"), run.scalar("cin"), run.scalar("ap_rise"), run.scalar("ap_fall"), float(max(cq)))


def latch_values(run) -> dict:
    """The latch bench's figures at its one condition: {quantity: value} in the bench's units."""
    frame = block().measure.read("latch", run)
    return {r.quantity: float(r.value) for r in frame.itertuples()}


def zero_crossing(dec: np.ndarray) -> float:
    """The phase (UI) where the average UP - DN per bin (measure.characteristic) changes sign from
    negative to positive, linear between the bins on either side; the one nearest zero inside
    +-CHECK_RANGE."""
    m = block().measure
    c, avg = m.characteristic(dec)
    keep = (abs(c) <= m.CHECK_RANGE) & ~np.isnan(avg)
    c, avg = c[keep], avg[keep]
    found = []
    for k in range(len(c) - 1):
        if avg[k] <= 0 < avg[k + 1] or avg[k] < 0 <= avg[k + 1]:
            found.append(c[k] + (c[k + 1] - c[k]) * (0 - avg[k]) / (avg[k + 1] - avg[k]))
    if not found:
        return float("nan")
    return float(min(found, key=abs))


def char_values(run) -> dict:
    m = block().measure
    p = run.deck.params
    dec = m.decisions(run.table("char_0_0"), p["ui"])
    if len(dec) < 32:
        raise BenchError(f"only {len(dec)} transitions read {run.where()}")
    return dict(zero=zero_crossing(dec), dead=m.dead_zone(dec), transitions=len(dec))


# ---------------------------------------------------------------- the extracted netlist
@dataclass
class Extracted:
    """A netlist's figures at one condition: the fit bench, the latch bench and (where it ran) the char
    bench; None for a bench not run."""
    point: tuple
    fit: Fit | None
    latch: dict | None
    char: dict | None = None


def run_netlists(jobs: list[tuple], build: Path, label: str = "bbpd model") -> dict[tuple, Extracted]:
    """jobs: (tag, netlist, point, benches), benches a subset of fit, latch, char; every deck in one batch,
    the link decks first (they take longest). {(tag, point): Extracted}."""
    decks, names = [], {}
    for tag, net, point, benches in jobs:
        for bench in benches:
            found = [fit_deck(net, point, tag, model=False)] if bench == "fit" else bench_decks(bench, net, point, tag)
            decks = found + decks if bench == "char" else decks + found
            names[(tag, point, bench)] = found[0].name
    runs = run_decks(decks, Path(build), label=label)
    readers = dict(fit=fit_result, latch=latch_values, char=char_values)
    out = {}
    for tag, net, point, benches in jobs:
        got = {b: readers[b](runs[names[(tag, point, b)]]) for b in benches}
        out[(tag, point)] = Extracted(point, got.get("fit"), got.get("latch"), got.get("char"))
    return out


_SEEN: dict[tuple, Extracted] = {}  # (extracted netlist, its text's hash, point) -> what its benches read


def extracted(built: layout.Built, build: Path, points=MODEL_AT, char_at=()) -> list[Extracted]:
    """The extracted layout in the fit and latch benches at `points`, in the char bench at `char_at`.
    What this process already read off the same netlist (regenerate, then check, in `make views`) is
    not simulated again."""
    net = layout.sim_netlist(built)
    key = (str(net), hash(net.read_text()))
    jobs = []
    for p in points:
        seen = _SEEN.get((*key, p))
        want = ("latch", "fit") + (("char",) if p in char_at else ())
        todo = tuple(b for b in want if seen is None or getattr(seen, b) is None)
        if todo:
            jobs.append(("ext", net, p, todo))
    got = run_netlists(jobs, Path(build) / "extracted", label="bbpd model: extracted") if jobs else {}
    out = []
    for p in points:
        seen, new = _SEEN.get((*key, p)), got.get(("ext", p))
        merged = Extracted(p, *(getattr(new, b, None) or getattr(seen, b, None) for b in ("fit", "latch", "char")))
        _SEEN[(*key, p)] = merged
        out.append(Extracted(p, merged.fit, merged.latch, merged.char if p in char_at else None))
    return out


# ---------------------------------------------------------------- the fit
def fixed_params(ext: Extracted) -> dict:
    """The parameters read off the extracted netlist (not fitted); thold's start from tau."""
    c_load = block().params["c_load"]
    lat = ext.latch
    g = FIXED["greg"]
    return dict(FIXED, voff=lat["vos_sys"] * 1e-3, hyst=lat["hyst"] * 1e-3, thold=lat["tau"] * 1e-12 * (g - 1),
                swing=lat["swing"] * 1e-3 / math.tanh(FIXED["gx"] * _settled(g)) ** 2, rout=ext.fit.rout,
                cout=max(ext.fit.cout_total - c_load, 0.0), cin=max(ext.fit.cin, 0.0), idd=lat["i_vdd"] * 1e-3)


def _settled(g: float) -> float:
    """The regenerated level x = tanh(g x) of a holding latch."""
    x = 1.0
    for _ in range(200):
        x = math.tanh(g * x)
    return x


def _targets(fit_: Fit, tau_ps: float) -> np.ndarray:
    """What the fit matches, in ps: the sampling instant, the clock-to-Q (fit bench), tau (latch bench)."""
    return np.array([fit_.aperture * 1e12, fit_.clk_q * 1e12, tau_ps])


def _evaluate(jobs: list[tuple], build: Path, osdi: Path) -> list[np.ndarray]:
    """jobs: (point, params, tag); the model in the fit bench and the latch bench, every job in parallel."""
    decks, names = [], []
    for point, params, tag in jobs:
        net = wrapper(card(model_name(point), params), point, Path(build) / "wrappers", osdi, name=f"{tag}_{model_name(point)}")
        fd = fit_deck(net, point, tag, model=True)
        ld = bench_decks("latch", net, point, tag)
        decks += [fd, *ld]
        names.append((fd.name, ld[0].name))
    runs = run_decks(decks, Path(build) / "runs")
    return [_targets(fit_result(runs[f]), latch_values(runs[lt])["tau"]) for f, lt in names]


def fit_all(exts: list[Extracted], build: Path, iterations: int = 20) -> dict[tuple, dict]:
    """Every condition's parameters: the fixed ones read off; tck, ttrack and thold (their logs) by a
    Newton step on a finite-difference Jacobian, then Broyden updates, until the sampling instant is
    within FIT_TOL_AP of the extraction's, the clock-to-Q within FIT_TOL_CLK_Q and tau within FIT_TOL_TAU; a step that does
    not reduce the residual goes back to the best point so far, takes a fresh finite-difference Jacobian
    there and halves the steps that follow. Every condition's model runs in one batch per step; each step's residuals are printed."""
    build = Path(build)
    osdi = compile_model(build / "osdi")
    state = {}
    for ext in exts:
        base = fixed_params(ext)
        x = np.log([START["tck"], START["ttrack"], base["thold"]])
        target = _targets(ext.fit, ext.latch["tau"])
        state[ext.point] = dict(base=base, x=x, target=target, jac=None, r=None, done=False, best=None, damp=1.0,
                                tol=np.array([FIT_TOL_AP, FIT_TOL_CLK_Q * target[1], FIT_TOL_TAU * target[2]]))

    def params(s, x):
        return dict(s["base"], **dict(zip(FIT_KEYS, np.exp(x))))

    for it in range(iterations):
        jobs = []
        for point, s in state.items():
            if s["done"]:
                continue
            jobs.append((point, params(s, s["x"]), f"it{it}"))
            if s["jac"] is None:
                for j in range(3):
                    dx = s["x"].copy()
                    dx[j] += FD_STEP
                    jobs.append((point, params(s, dx), f"it{it}d{j}"))
        if not jobs:
            break
        got = iter(_evaluate(jobs, build / f"fit_{it}", osdi))
        for point, s in state.items():
            if s["done"]:
                continue
            r = next(got) - s["target"]
            fresh = s["jac"] is None
            if fresh:
                s["jac"] = np.column_stack([(next(got) - s["target"] - r) / FD_STEP for _ in range(3)])
            print(f"[bbpd model] fit step {it} at {' '.join(map(str, point))}: aperture, clock-to-Q, tau off by "
                  f"{', '.join(f'{v:+.2f}' for v in r)} ps", flush=True)
            if s["best"] is None or np.linalg.norm(r) <= np.linalg.norm(s["best"][1]):  # (equal: back at the best)
                s["best"] = (s["x"].copy(), r)
            else:  # the step made it worse: back to the best point, a fresh Jacobian there, shorter steps
                s["x"], s["jac"], s["r"], s["damp"] = s["best"][0].copy(), None, None, s["damp"] / 2
                continue
            if np.all(abs(r) <= s["tol"]):
                s["done"], s["best"] = True, (s["x"].copy(), r)
                continue
            if not fresh and s["r"] is not None:  # Broyden: the last step's change of the residual
                dx, dr = s["dx"], r - s["r"]
                s["jac"] = s["jac"] + np.outer(dr - s["jac"] @ dx, dx) / (dx @ dx)
            step = s["damp"] * np.clip(np.linalg.lstsq(s["jac"], -r, rcond=None)[0], -0.5, 0.5)
            s["x"], s["dx"], s["r"] = s["x"] + step, step, r
    bad = {p: s["best"][1] for p, s in state.items() if not s["done"]}
    if bad:
        raise BenchError("the model fit did not converge at " + "; ".join(
            f"{' '.join(map(str, p))} (aperture, clock-to-Q, tau off by {', '.join(f'{v:.2f}' for v in r)} ps)"
            for p, r in bad.items()))
    return {p: params(s, s["best"][0]) for p, s in state.items()}


def model_cards(params: dict[tuple, dict]) -> str:
    lines = [f"* bench-eye: parameters of {MODULE} (designs/bbpd/views/bbpd_va.va), one model per condition,",
             "* fitted by `make views` (designs/bbpd/model.py) to the R+C extracted layout of bbpd:",
             "* voff, hyst, swing, rout, cout, cin, idd read off it; tck, ttrack, thold fitted to its sampling",
             "* instant, clock-to-Q and tau; the rest fixed (model.FIXED)."]
    for point, p in params.items():
        corner, vdd, temp = point
        lines.append(f"* {corner_label(corner)} {vdd:g} V {temp:g} C")
        lines.append(card(model_name(point), p))
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- the check
def compare_all(cases: dict[str, tuple], build: Path) -> dict[str, pd.DataFrame]:
    """cases: name -> (model cards, [Extracted]): each model against its extraction in the block's latch
    bench wherever the extraction ran it and in its char bench likewise; every model deck in one batch."""
    build = Path(build)
    osdi = compile_model(build / "osdi")
    jobs = []
    for tag, (text, exts) in cases.items():
        for ext in exts:
            net = wrapper(text, ext.point, build / f"wrappers_{tag}", osdi)
            jobs.append((tag, net, ext.point, tuple(b for b in ("latch", "char") if getattr(ext, b) is not None)))
    got = run_netlists(jobs, build / "model", label="bbpd model")
    out = {}
    for tag, (text, exts) in cases.items():
        out[tag] = pd.DataFrame([_row(ext, got[(tag, ext.point)]) for ext in exts])
    return out


def _row(ext: Extracted, mod: Extracted) -> dict:
    row = dict(condition=f"{corner_label(ext.point[0])} {ext.point[1]:g} V {ext.point[2]:g} C")
    ok = True
    if ext.latch is not None:
        e, m = ext.latch, mod.latch
        row.update(clk_q_extracted=e["clk_q"], clk_q_model=m["clk_q"], clk_q_error=m["clk_q"] / e["clk_q"] - 1,
                   swing_extracted=e["swing"], swing_model=m["swing"], swing_error=m["swing"] / e["swing"] - 1,
                   power_extracted=e["power"], power_model=m["power"], power_error=m["power"] / e["power"] - 1,
                   tau_extracted=e["tau"], tau_model=m["tau"], vos_extracted=e["vos_sys"], vos_model=m["vos_sys"],
                   hyst_extracted=e["hyst"], hyst_model=m["hyst"])
        ok = (abs(row["clk_q_error"]) <= TOL_CLK_Q and abs(row["swing_error"]) <= TOL_LEVEL
              and abs(row["power_error"]) <= TOL_LEVEL and abs(m["vos_sys"] - e["vos_sys"]) <= TOL_VOS)
    if ext.char is not None:
        e, m = ext.char, mod.char
        row.update(zero_extracted=e["zero"], zero_model=m["zero"], zero_error=m["zero"] - e["zero"],
                   dead_extracted=e["dead"], dead_model=m["dead"], dead_error=m["dead"] - e["dead"])
        ok = ok and abs(row["zero_error"]) <= TOL_ZERO_UI and abs(row["dead_error"]) <= TOL_DEAD_UI
    row["pass"] = bool(ok)
    return row


def compare(models_text: str, exts: list[Extracted], build: Path) -> pd.DataFrame:
    return compare_all({"model": (models_text, exts)}, build)["model"]


# ---------------------------------------------------------------- the engine's views hooks
def regenerate(built: layout.Built, build: Path) -> dict:
    """The model's parameters fitted anew to the extracted layout: {committed path: text}."""
    exts = extracted(built, Path(build) / "model_fit", MODEL_AT)
    return {MODELS: model_cards(fit_all(exts, Path(build) / "model_fit"))}


def check(built: layout.Built, build: Path, models_text: str | None = None) -> pd.DataFrame:
    """The committed model (or `models_text`) against the extracted layout, with a pass column."""
    exts = extracted(built, Path(build) / "model_check", MODEL_AT, CHECK_AT)
    return compare(MODELS.read_text() if models_text is None else models_text, exts, Path(build) / "model_check")
