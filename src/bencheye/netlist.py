"""Read and edit SPICE netlists by instance card ('+' continuations joined). Used to read device sizes
back from xschem's netlists and to plant faults on a COPY of a generated netlist, never on a source."""

from __future__ import annotations

import re
from pathlib import Path

from .errors import BenchError

_QUOTED = re.compile(r"\w+='[^']*'")
_NUMERIC = re.compile(r"(\w+)=([-+0-9.eE]+)(?=\s|$)")


def cards(text: str) -> list[str]:
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _subckt_of(all_cards: list[str]):
    """Yield (subckt name or None, card) for every card."""
    current = None
    for card in all_cards:
        words = card.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            current = words[1]
        elif head == ".ends":
            current = None
        yield current, card


def _matches(card: str, name: str) -> bool:
    words = card.split()
    return bool(words) and words[0].upper() == name.upper()


def device(netlist_path: Path, name: str, subckt: str | None = None) -> dict:
    """The instance card `name` (in `subckt`, if given): its nodes, model and numeric parameters."""
    for owner, card in _subckt_of(cards(Path(netlist_path).read_text())):
        if _matches(card, name) and (subckt is None or owner == subckt):
            plain = _QUOTED.sub("", card)
            positional = [w for w in plain.split()[1:] if "=" not in w]
            params = {k: float(v) for k, v in _NUMERIC.findall(plain)}
            return {"nodes": positional[:-1], "model": positional[-1], "subckt": owner, **params}
    raise BenchError(f"no device {name}{' in ' + subckt if subckt else ''} in {netlist_path}")


def width(dev: dict) -> float:
    """W of a device card, or the width in a fixed-width resistor's model name
    (sky130_fd_pr__res_high_po_1p41 -> 1.41)."""
    if "W" in dev:
        return dev["W"]
    if re.search(r"_\d+p\d+$", dev["model"]):
        return float(dev["model"].rsplit("_", 1)[1].replace("p", "."))
    raise BenchError(f"no width on {dev.get('name', dev['model'])}: neither W= nor a fixed-width model")


def devices(netlist_path: Path) -> list[dict]:
    """Every sky130_fd_pr device card with its subcircuit, nodes and numeric parameters."""
    out = []
    for owner, card in _subckt_of(cards(Path(netlist_path).read_text())):
        words = card.split()
        if words and words[0][0] in "xX" and "sky130_fd_pr__" in card:
            out.append(device_from_card(card, owner))
    return out


def device_from_card(card: str, owner: str | None) -> dict:
    plain = _QUOTED.sub("", card)
    words = plain.split()
    positional = [w for w in words[1:] if "=" not in w]
    params = {k: float(v) for k, v in _NUMERIC.findall(plain)}
    return {"name": words[0], "nodes": positional[:-1], "model": positional[-1], "subckt": owner, **params}


def set_params(text: str, name: str, subckt: str | None = None, **values) -> str:
    """A copy of netlist `text` with parameters of instance `name` replaced (or appended)."""
    out, hits = [], 0
    for owner, card in _subckt_of(cards(text)):
        if _matches(card, name) and (subckt is None or owner == subckt):
            hits += 1
            for key, value in values.items():
                pattern = re.compile(rf"(?<=\s){key}=\S+", re.IGNORECASE)
                card = pattern.sub(f"{key}={value}", card) if pattern.search(card) else f"{card} {key}={value}"
        out.append(card)
    if hits != 1:
        raise BenchError(f"instance {name}{' in ' + subckt if subckt else ''}: found {hits} times, want exactly one")
    return "\n".join(out) + "\n"


def replace_nodes(text: str, name: str, subckt: str | None, nodes: list[str]) -> str:
    """A copy of `text` with the node list of instance `name` replaced."""
    out, hits = [], 0
    for owner, card in _subckt_of(cards(text)):
        if _matches(card, name) and (subckt is None or owner == subckt):
            hits += 1
            words = card.split()
            card = " ".join([words[0], *nodes, *words[1 + len(nodes):]])
        out.append(card)
    if hits != 1:
        raise BenchError(f"instance {name}: found {hits} times, want exactly one")
    return "\n".join(out) + "\n"


def remove_instance(text: str, name: str, subckt: str | None = None) -> str:
    """A copy of `text` without instance `name` (a device taken out of the circuit)."""
    out, hits = [], 0
    for owner, card in _subckt_of(cards(text)):
        if _matches(card, name) and (subckt is None or owner == subckt):
            hits += 1
            continue
        out.append(card)
    if hits != 1:
        raise BenchError(f"instance {name}: found {hits} times, want exactly one")
    return "\n".join(out) + "\n"


def parallel_copy(text: str, name: str, subckt: str | None = None) -> str:
    """A copy of `text` with a second, identical instance `name`_PAR beside `name` (same nodes)."""
    out, hits = [], 0
    for owner, card in _subckt_of(cards(text)):
        out.append(card)
        if _matches(card, name) and (subckt is None or owner == subckt):
            hits += 1
            words = card.split(maxsplit=1)
            out.append(f"{words[0]}_PAR {words[1]}")
    if hits != 1:
        raise BenchError(f"instance {name}: found {hits} times, want exactly one")
    return "\n".join(out) + "\n"


def instances(netlist_path: Path, top: str, subckt: str) -> int:
    """How many times subcircuit `subckt` is instantiated under `top`, through every level (1 when it is
    `top` itself)."""
    if subckt.lower() == top.lower():
        return 1
    uses: dict[str, list[str]] = {}
    current = None
    for card in cards(Path(netlist_path).read_text()):
        words = _QUOTED.sub("", card).split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            current = words[1].lower()
            uses[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and head[:1] == "x":
            uses[current].append([w for w in words[1:] if "=" not in w][-1].lower())

    def count(name: str, depth: int = 0) -> int:
        if depth > 20:
            raise BenchError(f"{netlist_path}: subcircuits nest deeper than 20 (a loop?)")
        return sum(1 if u == subckt.lower() else count(u, depth + 1) for u in uses.get(name, []) if u in uses)

    if top.lower() not in uses:
        raise BenchError(f"{netlist_path}: no .subckt {top}")
    return count(top.lower())


def leaf_devices(netlist_path: Path, top: str, prefix: str = "x1") -> list[dict]:
    """Every sky130 device under subcircuit `top`, flattened: its ngspice instance path as a bench that
    instantiates `top` as `prefix` sees it (x1.xbias.xms2) and its model."""
    subckts: dict[str, list[str]] = {}
    current = None
    for card in cards(Path(netlist_path).read_text()):
        words = card.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            current = words[1].lower()
            subckts[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and head[:1] == "x":
            subckts[current].append(card)
    if top.lower() not in subckts:
        raise BenchError(f"{netlist_path}: no .subckt {top}")
    out = []

    def walk(name: str, path: str, depth: int = 0) -> None:
        if depth > 20:
            raise BenchError(f"{netlist_path}: subcircuits nest deeper than 20 (a loop?)")
        for card in subckts[name]:
            plain = _QUOTED.sub("", card).split()
            words = [w for w in plain[1:] if "=" not in w]
            model = words[-1]
            inst = f"{path}.{plain[0].lower()}"
            if model.lower() in subckts:
                walk(model.lower(), inst, depth + 1)
            elif model.startswith("sky130_fd_pr__"):
                out.append(dict(name=inst, model=model, nodes=words[:-1]))

    walk(top.lower(), prefix)
    return out


def mos_devices(netlist_path: Path, top: str, prefix: str = "x1") -> list[dict]:
    """Every MOS device, with the ngspice name of the MOSFET inside the PDK's subcircuit
    (@m.<path>.m<model>)."""
    return [dict(d, device=f"@m.{d['name']}.m{d['model']}") for d in leaf_devices(netlist_path, top, prefix)
            if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", d["model"])]


def shorted(nodes: list[str]) -> bool:
    """Every terminal on one net (a dummy tied off; an extraction's VSS.t3 and VSS.t7 are one net VSS):
    such a device carries nothing its mismatch could move."""
    return len({re.sub(r"\.[tn]\d+$", "", n).lower() for n in nodes}) == 1


def mismatch_probes(netlist_path: Path, top: str, prefix: str = "x1") -> list[dict]:
    """One device of each sky130 model, with a quantity its mismatch moves: a MOSFET's threshold, a
    poly resistor body's resistance, a MiM capacitor's capacitance, a bipolar's saturation current; a
    device whose terminals are all one net (a dummy) is passed over."""
    out, seen = [], set()
    for d in leaf_devices(netlist_path, top, prefix):
        model, inst = d["model"], d["name"]
        if model.lower() in seen or "[" in inst or shorted(d["nodes"]):
            continue
        if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
            expr = f"@m.{inst}.m{model}[vth]"
        elif re.fullmatch(r"sky130_fd_pr__res_xhigh_po(_\d+p\d+)?", model):
            # its body is a behavioural resistor (no instance parameters): its contact head's draw
            expr = f"@r.{inst}{'.x0' if '_po_' in model else ''}.rend1[resistance]"
        elif re.fullmatch(r"sky130_fd_pr__res_high_po(_\d+p\d+)?", model):
            expr = f"@r.{inst}{'.x0' if '_po_' in model else ''}.rbody[resistance]"
        elif model.startswith("sky130_fd_pr__cap_mim"):
            expr = f"@c.{inst}.c1[capacitance]"
        elif re.fullmatch(r"sky130_fd_pr__[np]np_\w+", model):
            expr = f"@q.{inst}.q{model}[is]"
        else:
            raise BenchError(f"no mismatch probe for {model} ({inst} in {netlist_path})")
        seen.add(model.lower())
        out.append(dict(name=inst, model=model, expr=expr))
    return out


def short_instance(text: str, name: str, subckt: str | None = None) -> str:
    """A copy of `text` with instance `name` replaced by a 1 mohm resistor between its first two nodes."""
    out, hits = [], 0
    for owner, card in _subckt_of(cards(text)):
        if _matches(card, name) and (subckt is None or owner == subckt):
            hits += 1
            words = _QUOTED.sub("", card).split()
            card = f"R{words[0]}_SHORT {words[1]} {words[2]} 1e-3"
        out.append(card)
    if hits != 1:
        raise BenchError(f"instance {name}: found {hits} times, want exactly one")
    return "\n".join(out) + "\n"
