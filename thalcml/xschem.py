"""A cell's schematic in xschem: its symbol, a schematic of kit devices, and the netlist.

The schematic instantiates the kit's own symbols, so that the netlist is the one a
designer would get from drawing the cell by hand in xschem with the kit's xschemrc.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from .cell import Cell
from .files import FlowError, kit_path, write_atomic
from .primitives.load import strip_ohm

XSCHEM_VERSION = "v {xschem version=3.4.4 file_version=1.2\n}\n"

# Model -> (kit symbol, cell terminal -> the symbol's pin name, further attributes). The pin
# names are those of the B boxes in the kit symbol; adding a model is one line. The kit's
# rppd symbol has pins P and M and takes its body net as the attribute `body`, filled from
# the device's terminal B; b=0 is a straight body with no bends. Its LVS netlist line
# carries the symbol's `value`, an expr_eng() expression that this xschem writes out
# unevaluated and the kit's KLayout deck cannot read, so the instance gives the value: the
# generator's prediction at the typical corner (the deck does not compare it).
SYMBOLS = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", {"D": "D", "G": "G", "S": "S", "B": "B"},
                     "ng={ng}"),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", {"D": "D", "G": "G", "S": "S", "B": "B"},
                     "ng={ng}"),
    "rppd": ("sg13g2_pr/rppd.sym", {"P": "P", "M": "M"}, "b=0 body={B} value={ohm:.7g}"),
}

# a port's direction -> xschem pin direction and the pin symbol the schematic uses
DIRECTION = {"in": ("in", "ipin"), "input": ("in", "ipin"),
             "out": ("out", "opin"), "output": ("out", "opin")}
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*!?$")   # a net or instance name xschem keeps as is
DEVICE_PITCH = (200, 160)                          # grid of devices in the schematic, xschem units
DEVICES_PER_ROW = 4
TIMEOUT_S = 120


class XschemError(FlowError):
    """A cell that cannot be drawn in xschem, or a netlist run that failed."""


def kit_xschem_dir() -> Path:
    try:
        return kit_path("libs.tech/xschem")
    except FlowError as e:
        raise XschemError(str(e)) from None


def _check_name(cell: Cell, what: str, name: str) -> None:
    if not isinstance(name, str) or not NAME.match(name):
        raise XschemError(f"{cell.name}: {what} {name!r} is not a plain xschem name")


def symbol_pins(path) -> dict:
    """Pin name -> centre of its box on the pin layer (5), in the symbol's own units."""
    path = Path(path)
    if not path.is_file():
        raise XschemError(f"symbol {path} is missing")
    pins = {}
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*\bname=(\w+)",
                         path.read_text(), re.M):
        x0, y0, x1, y1 = map(float, m.group(1, 2, 3, 4))
        pins[m.group(5)] = ((x0 + x1) / 2, (y0 + y1) / 2)
    return pins


def _um(v: float) -> str:
    return f"{v:g}u"


def write_sym(cell: Cell, path) -> None:
    """CELL.sym: a box with the cell's ports in port order, inputs left and the rest right."""
    _check_name(cell, "cell name", cell.name)
    # pins on xschem's 10-unit snap grid, so that wires drawn later end on them
    half_w = 10 * (3 + max([len(cell.name)] + [len(p.name) for p in cell.ports]) // 2)
    inputs = sum(DIRECTION.get(p.direction, ("inout",))[0] == "in" for p in cell.ports)
    half_h = 10 * max(inputs, len(cell.ports) - inputs) + 10
    out = [XSCHEM_VERSION, "G {}\n",
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n",
           "V {}\nS {}\nE {}\n",
           f"L 4 {-half_w} {-half_h} {half_w} {-half_h} {{}}\n",
           f"L 4 {half_w} {-half_h} {half_w} {half_h} {{}}\n",
           f"L 4 {half_w} {half_h} {-half_w} {half_h} {{}}\n",
           f"L 4 {-half_w} {half_h} {-half_w} {-half_h} {{}}\n"]
    rows = {"left": 0, "right": 0}
    for p in cell.ports:
        _check_name(cell, "port", p.name)
        d = DIRECTION.get(p.direction, ("inout",))[0]
        side = "left" if d == "in" else "right"
        y = -half_h + 20 + 20 * rows[side]
        rows[side] += 1
        s = -1 if side == "left" else 1
        x = s * (half_w + 20)
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p.name} dir={d}}}\n")
        out.append(f"L 4 {s * half_w} {y} {x} {y} {{}}\n")
        # the pin's name inside the box, by its pin
        out.append(f"T {{{p.name}}} {s * (half_w - 5)} {y - 6} 0 {int(s > 0)} 0.2 0.2 {{}}\n")
    out.append(f"T {{@symname}} 0 {-half_h - 25} 0 0 0.2 0.2 {{hcenter=true}}\n")
    out.append(f"T {{@name}} 0 {half_h + 5} 0 0 0.2 0.2 {{hcenter=true}}\n")
    write_atomic(path, "".join(out))


def write_sch(cell: Cell, path) -> None:
    """CELL.sch: the cell's devices as kit symbols on a grid, nets as labels on their pins."""
    _check_name(cell, "cell name", cell.name)
    out = [XSCHEM_VERSION, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
    # ports in a column left of the devices, in port order
    for i, p in enumerate(cell.ports):
        _check_name(cell, "port", p.name)
        sym = DIRECTION.get(p.direction, ("inout", "iopin"))[1]
        out.append(f"C {{devices/{sym}.sym}} -200 {40 * i} 0 0 {{name=p{i + 1} lab={p.name}}}\n")
    labels = 0
    for i, dev in enumerate(cell.devices):
        _check_name(cell, "device", dev.name)
        if dev.model not in SYMBOLS:
            raise XschemError(f"{cell.name}: device {dev.name} has model {dev.model!r}, "
                              f"which has no kit symbol here (known: {', '.join(SYMBOLS)})")
        sym, terminals, attributes = SYMBOLS[dev.model]
        named = set(re.findall(r"\{(\w+)", attributes)) - {"ng", "ohm"}
        if set(dev.nets) != set(terminals) | named:
            raise XschemError(f"{cell.name}: device {dev.name} ({dev.model}) has terminals "
                              f"{sorted(dev.nets)}, the symbol needs "
                              f"{sorted(set(terminals) | named)}")
        for term in named:
            _check_name(cell, f"net of {dev.name}.{term}", dev.nets[term])
        pins = symbol_pins(kit_xschem_dir() / sym)
        if set(pins) != set(terminals.values()):
            raise XschemError(f"kit symbol {sym} has pins {sorted(pins)}, the table here "
                              f"maps {sorted(terminals.values())}")
        x0 = DEVICE_PITCH[0] * (i % DEVICES_PER_ROW)
        y0 = DEVICE_PITCH[1] * (i // DEVICES_PER_ROW)
        ohm = strip_ohm(dev.w_um, dev.l_um) / dev.m if "{ohm" in attributes else None
        extra = attributes.format(ng=dev.ng, ohm=ohm, **dev.nets)
        out.append(f"C {{{sym}}} {x0} {y0} 0 0 {{name={dev.name} w={_um(dev.w_um)} "
                   f"l={_um(dev.l_um)} {extra} m={dev.m} model={dev.model} "
                   "spiceprefix=X}\n")
        for term, pin in terminals.items():
            net = dev.nets[term]
            _check_name(cell, f"net of {dev.name}.{term}", net)
            px, py = pins[pin]
            labels += 1
            # a pin right of the symbol's origin gets a label reading to the right (flip)
            out.append(f"C {{devices/lab_pin.sym}} {x0 + px:g} {y0 + py:g} 0 {int(px > 0)} "
                       f"{{name=l{labels} lab={net}}}\n")
    write_atomic(path, "".join(out))


# the lines a clean run logs; any other line (a skipped record, a missing symbol, an
# open net) means the schematic was not read as drawn
STARTUP = re.compile(r"^(Using run time directory|Sourcing |MODELS_NGSPICE:|MODELS_XYCE:)")


def _complaints(text: str) -> list:
    return [ln.strip() for ln in text.splitlines() if ln.strip() and not STARTUP.match(ln)]


def netlist(sch_path, out_spice_path, lib_dirs=(), lvs: bool = False) -> Path:
    """Netlist CELL.sch with xschem and the kit's xschemrc into a `.subckt CELL` SPICE file.

    The folder of the .sch and LIB_DIRS (e.g. build/xschem) are on the library path after
    the kit's, so a hand schematic finds the symbols written there. With lvs, xschem writes
    each kit device from its symbol's lvs_format (M cards), the form the kit's KLayout LVS
    deck reads. The netlist is moved in place only when xschem read the schematic without a
    complaint and wrote the cell's subcircuit; a failed run leaves an earlier one intact.
    """
    sch, out = Path(sch_path).resolve(), Path(out_spice_path)
    cell = sch.stem
    if not sch.is_file():
        raise XschemError(f"{cell}: schematic {sch} is missing")
    if shutil.which("xschem") is None:
        raise XschemError(f"{cell}: xschem is not on PATH")
    rc = kit_xschem_dir() / "xschemrc"
    if not rc.is_file():
        raise XschemError(f"{cell}: the kit's xschemrc {rc} is missing")
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2")
    env["XSCHEM_USER_LIBRARY_PATH"] = ":".join(
        [str(sch.parent)] + [str(Path(d).resolve()) for d in lib_dirs])
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out.parent.resolve(), prefix=f".{cell}.xschem.") as tmp:
        log = Path(tmp) / "xschem.log"    # xschem -q -x closes stderr; its messages go here
        # the kit's xschemrc reads env(PWD), which a shell started with env -i lacks
        env["PWD"] = tmp
        setup = "set undo_type memory; set top_is_subckt 1"
        if lvs:
            setup += "; set lvs_netlist 1"
        cmd = ["xschem", "-n", "-s", "-q", "-x", "--tcl", setup, "--rcfile", str(rc),
               "-l", str(log), "-o", tmp, "-N", f"{cell}.spice", str(sch)]
        try:
            run = subprocess.run(cmd, env=env, cwd=tmp, capture_output=True, text=True,
                                 timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise XschemError(f"{cell}: xschem did not finish in {TIMEOUT_S} s") from None
        said = _complaints(run.stderr + run.stdout + (log.read_text() if log.is_file() else ""))
        message = "; ".join(dict.fromkeys(said)) or "(no message)"
        if run.returncode != 0 or said:
            raise XschemError(f"{cell}: xschem (exit {run.returncode}) reported: {message}")
        made = Path(tmp) / f"{cell}.spice"
        text = made.read_text() if made.is_file() else ""
        sub = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b", text, re.M | re.I | re.S)
        if not sub:
            raise XschemError(f"{cell}: xschem wrote no .subckt {cell} ... .ends: {message}")
        if not any(ln.strip() and ln[0] not in "*.+" for ln in sub.group(0).splitlines()):
            raise XschemError(f"{cell}: xschem wrote an empty .subckt {cell}: the schematic "
                              f"{sch} holds no devices")
        os.replace(made, out)
    return out
