"""Release 3b: the hand-over views of ctle_top (LEF, xschem symbol, Verilog-A model) and their checks.

- LEF: Magic writes it from the layout build (`lef write -hide`); committed as designs/ctle/views/ctle_top.lef.
- Symbol: written from the LEF's pins (names, directions, uses) as designs/ctle/ctle_top.sym, beside
  ctle_top.sch so that xschem descends into the schematic; benches/ctle_top_tb.sch instantiates it.
- Verilog-A: designs/ctle/ctle_va.va; its parameters are fitted here to the AC response of the R+C
  extracted netlist at tt and the two extreme corners and committed as designs/ctle/views/ctle_va.lib.
  The check simulates the committed model and the extracted netlist in the same bench and holds DC
  gain and peaking to TOLERANCE_DB.

`make views` regenerates all three; the tests regenerate them and compare.
"""

from __future__ import annotations

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.optimize import least_squares

from . import BENCHES, BUILD, ctle, design, layout, magic
from .errors import BenchError
from .ngspice import Deck, run_decks, run_netlist
from .xschem import netlist as xschem_netlist

BLOCK = ctle.BLOCK
VIEWS = BLOCK / "views"
LEF = VIEWS / "ctle_top.lef"
SYMBOL = BLOCK / "ctle_top.sym"
VA = BLOCK / "ctle_va.va"
MODELS = VIEWS / "ctle_va.lib"
TESTBENCH = BENCHES / "ctle_top_tb.sch"
MODULE = "ctle_va"
TOLERANCE_DB = 0.5  # model against extracted netlist, DC gain and peaking (the bound)
MODEL_AT = ctle.EXTREMES  # (corner, vdd, temp): tt 1.8 V 27 C and the two extreme corners
F_START, F_STOP, PPD = 1e3, 2e10, 20
FIT_BAND = (1e5, 5e9)  # the fit weighs the response from well below the zero to past the peak
FIT_PARAMS = ("fz1", "fz2", "fp1", "fp2", "fp3")  # a0, rout, vdrop, idd and vnoise are measured, not fitted


# ---------------------------------------------------------------- LEF


def write_lef(built: layout.Built, out: Path) -> Path:
    """Magic's LEF of the cell in a layout build folder."""
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    magic.run(layout.LAYOUT / "lef.tcl", built.folder, {"lef_out": out}, stem="lef")
    if not out.is_file():
        raise BenchError(f"Magic wrote no LEF {out}: read {built.folder / 'lef.log'}")
    return out


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str  # LEF: INPUT, OUTPUT, INOUT
    use: str  # LEF: SIGNAL, POWER, GROUND


def lef_pins(text: str) -> list[Pin]:
    """Pins of the one MACRO in a LEF, in file order."""
    pins = []
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\b", text, re.MULTILINE | re.DOTALL):
        direction = re.search(r"DIRECTION (\S+) ;", body)
        use = re.search(r"USE (\S+) ;", body)
        if direction is None or use is None:
            raise BenchError(f"LEF pin {name} has no DIRECTION or USE")
        pins.append(Pin(name, direction.group(1), use.group(1)))
    if not pins:
        raise BenchError("the LEF has no pins")
    return pins


# ---------------------------------------------------------------- symbol

_XSCHEM_DIR = {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}


def symbol(pins: list[Pin], cell: str = layout.CELL) -> str:
    """An xschem symbol: power on top, ground below, inputs left, the rest right; pins in LEF order
    (the order of @pinlist, so of the instance line)."""
    sides = {"top": [], "bottom": [], "left": [], "right": []}
    for p in pins:
        side = ("top" if p.use == "POWER" else "bottom" if p.use == "GROUND"
                else "left" if p.direction == "INPUT" else "right")
        sides[side].append(p)
    half_w = 20 * max(3, len(sides["top"]) + 1, len(sides["bottom"]) + 1)
    half_h = 20 * max(2, len(sides["left"]), len(sides["right"]))
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "}",
             "V {}", "S {}", "E {}",
             f"L 4 {-half_w} {-half_h} {half_w} {-half_h} {{}}", f"L 4 {-half_w} {half_h} {half_w} {half_h} {{}}",
             f"L 4 {-half_w} {-half_h} {-half_w} {half_h} {{}}", f"L 4 {half_w} {-half_h} {half_w} {half_h} {{}}"]
    for side, group in sides.items():
        for k, p in enumerate(group):
            offset = 40 * k - 20 * (len(group) - 1)
            if side in ("top", "bottom"):
                sign = -1 if side == "top" else 1
                x, y, x_in, y_in = offset, sign * (half_h + 20), offset, sign * half_h
                text = f"T {{{p.name}}} {offset + 4} {sign * half_h - (16 if side == 'bottom' else -4)} 0 0 0.2 0.2 {{}}"
            else:
                sign = -1 if side == "left" else 1
                x, y, x_in, y_in = sign * (half_w + 20), offset, sign * half_w, offset
                flip = 0 if side == "left" else 1
                text = f"T {{{p.name}}} {sign * (half_w - 5)} {offset - 6} 0 {flip} 0.2 0.2 {{}}"
            lines += [f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p.name} dir={_XSCHEM_DIR[p.direction]}}}",
                      f"L 7 {x} {y} {x_in} {y_in} {{}}", text]
    lines += [f"T {{@symname}} {-half_w + 5} {half_h - 18} 0 0 0.25 0.25 {{}}",
              f"T {{@name}} {-half_w} {-half_h - 36} 0 0 0.25 0.25 {{}}"]
    return "\n".join(lines) + "\n"


def symbol_pins(text: str) -> list[str]:
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=", text, re.MULTILINE)


def run_testbench(build: Path, corner: str = "tt") -> dict[str, float]:
    """Netlist benches/ctle_top_tb.sch (the symbol in a user's bench) and simulate it."""
    net = xschem_netlist(TESTBENCH, Path(build) / "tb_netlist", top_is_subckt=False)
    return run_netlist(net, Path(build) / "tb").scalars()


# ---------------------------------------------------------------- Verilog-A model


def compile_model(build: Path) -> Path:
    """openvaf designs/ctle/ctle_va.va -> build/.../ctle_va.osdi (never committed)."""
    exe = shutil.which("openvaf")
    if exe is None:
        raise BenchError("openvaf not found on PATH: it compiles the Verilog-A model")
    build = Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    out = build / f"{MODULE}.osdi"
    out.unlink(missing_ok=True)
    done = subprocess.run([exe, str(VA), "-o", str(out)], capture_output=True, text=True, timeout=300, check=False)
    if not out.is_file():
        raise BenchError(f"openvaf did not compile {VA}: {done.stdout}{done.stderr}")
    return out


def model_name(point) -> str:
    corner, vdd, temp = point
    return f"{MODULE}_{corner}_{vdd:g}v_{temp:g}c".replace(".", "p").replace("-", "m")


def ac_decks(netlist: Path, points=MODEL_AT, osdi: Path | None = None, prefix: str = "ac") -> list[Deck]:
    """One deck per condition: the AC bench on `netlist` (the extracted layout, or a model wrapper)."""
    decks = []
    for point in points:
        corner, vdd, temp = point
        net = netlist(point) if callable(netlist) else netlist
        decks.append(Deck(f"{prefix}_{model_name(point)}", "ctle_ac.spice.j2", corner, dict(
            netlist=net, models=osdi is None, osdi=osdi or "", vicm=design.VICM, cload=design.CLOAD,
            vdd=vdd, temp=temp, points_per_decade=PPD, f_start=F_START, f_stop=F_STOP)))
    return decks


@dataclass
class Response:
    point: tuple
    frequency: np.ndarray
    h: np.ndarray  # complex V(outp,outn)/V_id
    idd: float
    vocm: float
    zout: float

    @property
    def db(self) -> np.ndarray:
        return 20 * np.log10(np.abs(self.h))

    def db_at(self, f: float) -> float:
        return float(np.interp(np.log10(f), np.log10(self.frequency), self.db))

    @property
    def dc_gain(self) -> float:
        return self.db_at(F_START)

    @property
    def peaking(self) -> float:
        """The datasheet's peaking: |H(Nyquist)| - |H(DC)|."""
        return self.db_at(design.F_NYQ) - self.dc_gain

    @property
    def boost(self) -> float:
        """Largest gain above DC anywhere in the sweep."""
        return float(self.db.max()) - self.dc_gain


def responses(decks: list[Deck], build: Path) -> list[Response]:
    runs = run_decks(decks, build)
    out = []
    for deck in decks:
        run = runs[deck.name]
        table = run.table("ac")
        point = (deck.corner, deck.params["vdd"], deck.params["temp"])
        out.append(Response(point, table.frequency.to_numpy(), (table.hre + 1j * table.him).to_numpy(),
                            run.scalar("idd"), run.scalar("vocm"), run.scalar("zout")))
    return out


def transfer(params: dict, f: np.ndarray, cload: float = design.CLOAD) -> np.ndarray:
    """The model's differential transfer into the bench load (as ctle_va.va computes it)."""
    s = 2j * np.pi * f
    h = params["a0"] * (1 + s / (2 * np.pi * params["fz1"])) * (1 + s / (2 * np.pi * params["fz2"])) / (
        (1 + s / (2 * np.pi * params["fp1"])) * (1 + s / (2 * np.pi * params["fp2"])) * (1 + s / (2 * np.pi * params["fp3"])))
    return h / (1 + s * params["rout"] * (cload + params["cout"]))


def fit(resp: Response) -> dict:
    """Model parameters for one condition: a0, rout, vdrop and idd read off the bench; the zeros and
    poles by least squares on log|H| (dB) and phase over FIT_BAND."""
    a0 = float(np.real(resp.h[0]))
    if a0 <= 0:
        raise BenchError(f"{resp.point}: the extracted response has no positive DC gain ({a0})")
    band = (resp.frequency >= FIT_BAND[0]) & (resp.frequency <= FIT_BAND[1])
    f, h = resp.frequency[band], resp.h[band]
    fixed = dict(a0=a0, rout=resp.zout, cout=0.0)

    def residual(x):
        err = np.log(transfer({**fixed, **dict(zip(FIT_PARAMS, 10.0 ** x))}, f) / h)
        return np.concatenate([err.real * 20 / math.log(10), np.degrees(err.imag) / 5])  # dB, and 5 degrees ~ 1 dB

    zero = f[np.argmax(np.gradient(resp.db[band], np.log10(f)))]  # steepest rise: near the zero
    start = np.log10([zero, zero * 35, zero * 3, zero * 14, zero * 95])  # fz1 fz2 fp1 fp2 fp3
    sol = least_squares(residual, start, x_scale=1.0)
    if not sol.success:
        raise BenchError(f"{resp.point}: the model fit did not converge ({sol.message})")
    return {**fixed, **dict(zip(FIT_PARAMS, 10.0 ** sol.x)), "vdrop": resp.point[1] - resp.vocm, "idd": resp.idd}


def model_cards(params: dict[tuple, dict]) -> str:
    lines = [f"* bench-eye: parameters of {MODULE} (designs/ctle/ctle_va.va), one model per condition,",
             "* fitted by `make views` to the R+C extracted layout of ctle_top. voff and vnoise stay 0:",
             "* set them from designs/ctle/datasheet.md (offset sigma, input noise) where a bench needs them."]
    for point, p in params.items():
        corner, vdd, temp = point
        values = " ".join(f"{k}={p[k]:.5g}" for k in ("a0", *FIT_PARAMS, "rout", "cout", "vdrop", "idd"))
        lines.append(f"* {corner} {vdd:g} V {temp:g} C")
        lines.append(f".model {model_name(point)} {MODULE} {values}")
    return "\n".join(lines) + "\n"


def read_models(text: str) -> dict[str, dict]:
    out = {}
    for name, body in re.findall(rf"^\.model (\S+) {MODULE} (.*)$", text, re.MULTILINE):
        out[name] = {k: float(v) for k, v in re.findall(r"(\w+)=(\S+)", body)}
    if not out:
        raise BenchError(f"no .model cards of {MODULE}")
    return out


def wrapper(models_text: str, point, folder: Path) -> Path:
    """A netlist that defines ctle_top as the model for one condition (pins as in the layout)."""
    name = model_name(point)
    card = re.search(rf"^\.model {name} {MODULE} .*$", models_text, re.MULTILINE)
    if card is None:
        raise BenchError(f"no model {name} in the model cards")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(f"* {layout.CELL} as its Verilog-A model at {point}\n{card.group(0)}\n"
                    f".subckt {layout.CELL} VDD VSS INP INN OUTP OUTN\n"
                    f"N1 VDD VSS INP INN OUTP OUTN {name}\n.ends {layout.CELL}\n")
    return path.resolve()


def compare(models_text: str, extracted: list[Response], build: Path) -> pd.DataFrame:
    """The committed model against the extracted netlist, condition by condition."""
    build = Path(build)
    osdi = compile_model(build / "osdi")
    decks = ac_decks(lambda p: wrapper(models_text, p, build / "wrappers"), [r.point for r in extracted],
                     osdi=osdi, prefix="model")
    modelled = responses(decks, build / "model")
    rows = []
    for ext, mod in zip(extracted, modelled):
        band = ext.frequency <= 4 * design.F_NYQ
        rows.append(dict(condition=" ".join(map(str, ext.point)),
                         dc_gain_extracted=ext.dc_gain, dc_gain_model=mod.dc_gain, dc_gain_error=mod.dc_gain - ext.dc_gain,
                         peaking_extracted=ext.peaking, peaking_model=mod.peaking, peaking_error=mod.peaking - ext.peaking,
                         boost_error=mod.boost - ext.boost,
                         max_error_to_2ghz=float(np.max(np.abs(mod.db[band] - ext.db[band]))),
                         idd_extracted=ext.idd, idd_model=mod.idd, vocm_extracted=ext.vocm, vocm_model=mod.vocm))
    table = pd.DataFrame(rows)
    table["pass"] = (table.dc_gain_error.abs() <= TOLERANCE_DB) & (table.peaking_error.abs() <= TOLERANCE_DB)
    return table


# ---------------------------------------------------------------- make views


def extracted_responses(built: layout.Built, build: Path, shunt: bool = False) -> list[Response]:
    return responses(ac_decks(layout.sim_netlist(built, shunt=shunt)), Path(build) / "extracted")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Regenerate the LEF, the symbol and the model fit of ctle_top")
    ap.add_argument("--build", type=Path, default=BUILD / "views")
    ap.add_argument("--check", action="store_true", help="only compare with the committed views; write nothing")
    args = ap.parse_args(argv)
    try:
        built = layout.build(args.build / "layout")
        if not built.clean:
            raise BenchError("the layout is not clean; no views from it:\n" + layout.summary(built))
        lef = write_lef(built, args.build / "ctle_top.lef").read_text()
        sym = symbol(lef_pins(lef))
        extracted = extracted_responses(built, args.build)
        cards = model_cards({r.point: fit(r) for r in extracted})
        regenerated = {LEF: lef, SYMBOL: sym, MODELS: cards}
        same = {path: path.is_file() and path.read_text() == text for path, text in regenerated.items()}
        if not args.check:
            VIEWS.mkdir(parents=True, exist_ok=True)
            for path, text in regenerated.items():
                path.write_text(text)
        table = compare(MODELS.read_text(), extracted, args.build)
    except BenchError as exc:
        print(f"bench-eye: {exc}", file=sys.stderr)
        return 2
    for path, ok in same.items():
        verdict = "as committed" if ok else ("DIFFERS from the committed view" if args.check else "written anew")
        print(f"{path.relative_to(BLOCK.parent.parent)}: {verdict}")
    with pd.option_context("display.width", 250):
        print(table.round(4).to_string(index=False))
    table.to_csv(args.build / "model_check.csv", index=False)
    return 0 if (all(same.values()) or not args.check) and table["pass"].all() else 1


if __name__ == "__main__":
    sys.exit(main())
