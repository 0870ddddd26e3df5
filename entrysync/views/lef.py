from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..layers import LAYERS
from ..template import load_template

# layers read
ACTIV, GATPOLY, CONT = LAYERS["Activ"], LAYERS["GatPoly"], LAYERS["Cont"]
METAL1, METAL1_PIN, METAL1_TEXT = LAYERS["Metal1"], LAYERS["Metal1.pin"], LAYERS["Metal1.text"]
VIA1 = LAYERS["Via1"]
METAL2, METAL2_PIN, METAL2_TEXT = LAYERS["Metal2"], LAYERS["Metal2.pin"], LAYERS["Metal2.text"]
VIA2 = LAYERS["Via2"]
METAL3, METAL3_PIN, METAL3_TEXT = LAYERS["Metal3"], LAYERS["Metal3.pin"], LAYERS["Metal3.text"]
PR_BOUNDARY = LAYERS["prBoundary"]

# keep 1 database unit at 1 nm, because lef numbers are written from whole units
DBU_UM = 0.001
NM_PER_UM = 1000
NM2_PER_UM2 = NM_PER_UM * NM_PER_UM

# site from the slice template
_TEMPLATE = load_template(Path(__file__).resolve().parents[2] / "template" / "slice.toml")
SITE = _TEMPLATE.site
SITE_WIDTH_NM = round(_TEMPLATE.site_width * NM_PER_UM)
SITE_HEIGHT_NM = round(_TEMPLATE.height * NM_PER_UM)

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str  # input, output or inout

    @property
    def use(self) -> str:
        return SUPPLIES.get(self.name, "SIGNAL")


@dataclass(frozen=True)
class Label:
    name: str
    at: kdb.Point
    layer: str  # layer name, Metal1, Metal2 or Metal3


def _read_text(path: str | Path, what: str) -> str:
    p = Path(path)
    if not p.is_file():
        raise LefError(f"no {what} file {p.as_posix()}")
    try:
        return p.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise LefError(f"cannot read the {what} file {p.as_posix()}: {e}") from None


def _statements(text: str) -> list[str]:
    """Join '+' continuation lines to the line before."""
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def read_ports(cdl_path: str | Path, cell: str) -> list[Port]:
    """The ports of CELL in .SUBCKT order, each with its direction from *.PININFO."""
    where = Path(cdl_path).as_posix()
    lines = _statements(_read_text(cdl_path, "CDL"))
    heads = [i for i, s in enumerate(lines)
             if len(s.split()) >= 2 and s.split()[0].upper() == ".SUBCKT" and s.split()[1] == cell]
    if not heads:
        raise LefError(f"{where} has no .SUBCKT {cell}")
    if len(heads) > 1:
        raise LefError(f"{where} defines .SUBCKT {cell} {len(heads)} times")
    names = lines[heads[0]].split()[2:]
    if not names:
        raise LefError(f"{where}: .SUBCKT {cell} has no ports")
    for n in names:
        if "=" in n:
            raise LefError(f"{where}: .SUBCKT {cell} has a parameter {n}; only ports are read")
    if len(set(names)) != len(names):
        raise LefError(f"{where}: .SUBCKT {cell} names a port twice")

    directions: dict[str, str] = {}
    for s in lines[heads[0] + 1:]:
        words = s.split()
        if words and words[0].upper() == ".ENDS":
            break
        if words and words[0].upper() == ".SUBCKT":
            raise LefError(f"{where}: .SUBCKT {cell} has no .ENDS before the next .SUBCKT")
        if not (words and words[0].upper() == "*.PININFO"):
            continue
        for entry in words[1:]:
            name, colon, code = entry.rpartition(":")
            if not colon or not name or code.upper() not in DIRECTIONS:
                raise LefError(f"{where}: cannot parse the *.PININFO entry {entry!r}")
            if name not in names:
                raise LefError(f"{where}: *.PININFO names {name}, which is no port of {cell}")
            if directions.get(name, DIRECTIONS[code.upper()]) != DIRECTIONS[code.upper()]:
                raise LefError(f"{where}: *.PININFO gives {name} two directions")
            directions[name] = DIRECTIONS[code.upper()]
    else:
        raise LefError(f"{where}: .SUBCKT {cell} has no .ENDS")
    missing = [n for n in names if n not in directions]
    if missing:
        raise LefError(f"{where}: *.PININFO gives no direction for {', '.join(missing)}")
    return [Port(n, directions[n]) for n in names]


def read_top(gds_path: str | Path, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    """The layout of the GDS and its cell CELL, in 1 nm database units."""
    p = Path(gds_path)
    if not p.is_file():
        raise LefError(f"no GDS file {p.as_posix()}")
    layout = kdb.Layout()
    try:
        layout.read(str(p))
    except RuntimeError as e:
        raise LefError(f"cannot read the GDS file {p.as_posix()}: {str(e).splitlines()[0]}") from None
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise LefError(f"{p.as_posix()} has a database unit of {layout.dbu} um, not 0.001 um")
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{p.as_posix()} has no cell {cell}")
    return layout, top


def flat(layout: kdb.Layout, top: kdb.Cell, *layers: tuple[int, int]) -> kdb.Region:
    """The shapes of the given layers in TOP and all its subcells, as one flat region."""
    region = kdb.Region()
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            region.insert(top.begin_shapes_rec(index))
    return region


def pr_boundary(layout: kdb.Layout, top: kdb.Cell) -> kdb.Box:
    """The prBoundary box of the top cell, with its lower-left corner at the origin."""
    index = layout.find_layer(*PR_BOUNDARY)
    region = (kdb.Region(top.shapes(index)) if index is not None else kdb.Region()).merged()
    if region.is_empty():
        raise LefError(f"{top.name} has no prBoundary (189/4) in its top cell")
    if not region.is_box():
        raise LefError(f"{top.name}: the prBoundary (189/4) is not one rectangle")
    box = region.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{top.name}: the prBoundary starts at ({um(box.left)}, {um(box.bottom)}) um,"
                       " not at the origin")
    if box.height() != SITE_HEIGHT_NM or box.width() % SITE_WIDTH_NM:
        raise LefError(f"{top.name}: the prBoundary is {um(box.width())} x {um(box.height())} um;"
                       f" {SITE} needs a height of {um(SITE_HEIGHT_NM)} um and a width in steps"
                       f" of {um(SITE_WIDTH_NM)} um")
    return box


def top_labels(layout: kdb.Layout, top: kdb.Cell) -> list[Label]:
    """The metal text labels drawn in the top cell itself, not in its subcells."""
    labels: list[Label] = []
    for text_layer, metal in ((METAL1_TEXT, "Metal1"), (METAL2_TEXT, "Metal2"),
                              (METAL3_TEXT, "Metal3")):
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            t = shape.text
            labels.append(Label(t.string, kdb.Point(t.x, t.y), metal))
    return sorted(labels, key=lambda lb: (lb.name, lb.layer, lb.at.x, lb.at.y))


class Connectivity:
    """The flat nets of a cell, from metal down to GatPoly and diffusion."""

    def __init__(self, layout: kdb.Layout, top: kdb.Cell):
        # split activ so source and drain are separate nodes and the gate joins its GatPoly
        activ = flat(layout, top, ACTIV)
        self.gatpoly = flat(layout, top, GATPOLY)
        self.gate = self.gatpoly & activ
        self.diff = activ - self.gatpoly
        self.cont = flat(layout, top, CONT)
        self.metal1 = flat(layout, top, METAL1, METAL1_PIN)
        self.via1 = flat(layout, top, VIA1)
        self.metal2 = flat(layout, top, METAL2, METAL2_PIN)
        self.via2 = flat(layout, top, VIA2)
        self.metal3 = flat(layout, top, METAL3, METAL3_PIN)

        # connect the stack
        l2n = kdb.LayoutToNetlist(top.name, layout.dbu)
        layers = {"Metal3": self.metal3, "Via2": self.via2, "Metal2": self.metal2,
                  "Via1": self.via1, "Metal1": self.metal1, "Cont": self.cont,
                  "GatPoly": self.gatpoly, "gate": self.gate, "diff": self.diff}
        for name, region in layers.items():
            l2n.register(region, name)
            l2n.connect(region)
        l2n.connect(self.metal3, self.via2)
        l2n.connect(self.via2, self.metal2)
        l2n.connect(self.metal2, self.via1)
        l2n.connect(self.via1, self.metal1)
        l2n.connect(self.metal1, self.cont)
        l2n.connect(self.cont, self.gatpoly)
        l2n.connect(self.cont, self.diff)
        l2n.connect(self.gatpoly, self.gate)
        l2n.extract_netlist()
        self.l2n = l2n

    def metal(self, layer: str) -> kdb.Region:
        return {"Metal1": self.metal1, "Metal2": self.metal2, "Metal3": self.metal3}[layer]

    def abstract_layers(self) -> list[tuple[str, kdb.Region]]:
        """The metal and cut layers of the abstract by LEF name, bottom up."""
        return [("Metal1", self.metal1), ("Via1", self.via1), ("Metal2", self.metal2),
                ("Via2", self.via2), ("Metal3", self.metal3)]

    def net_at(self, label: Label) -> kdb.Net:
        """The net under a label; a label on no metal of its layer is an error."""
        metal = self.metal(label.layer)
        texts = kdb.Texts()
        texts.insert(kdb.Text(label.name, label.at.x, label.at.y))
        net = self.l2n.probe_net(metal, label.at) if not texts.interacting(metal).is_empty() else None
        if net is None:
            raise LefError(f"label {label.name} at ({um(label.at.x)}, {um(label.at.y)}) um"
                           f" is not on {label.layer}")
        return net

    def shapes(self, net: kdb.Net, region: kdb.Region) -> kdb.Region:
        return self.l2n.shapes_of_net(net, region, True).merged()

    def area(self, net: kdb.Net, region: kdb.Region) -> int:
        """Area in nm2 of the net's shapes on one layer."""
        return int(self.shapes(net, region).area())


def port_nets(conn: Connectivity, labels: list[Label], ports: list[Port], cell: str) -> dict[str, kdb.Net]:
    """The net of each port, found by its label; every port needs one net, every label a port."""
    names = {p.name for p in ports}
    found: dict[str, kdb.Net] = {}
    owner: dict[int, str] = {}
    for label in labels:
        if label.name not in names:
            raise LefError(f"label {label.name} at ({um(label.at.x)}, {um(label.at.y)}) um"
                           f" names no port of {cell}")
        net = conn.net_at(label)
        prior = found.get(label.name)
        if prior is not None and prior.cluster_id != net.cluster_id:
            raise LefError(f"label {label.name} lies on two separate nets")
        other = owner.get(net.cluster_id, label.name)
        if other != label.name:
            raise LefError(f"labels {other} and {label.name} lie on one net (a short)")
        found[label.name] = net
        owner[net.cluster_id] = label.name
    missing = [p.name for p in ports if p.name not in found]
    if missing:
        raise LefError(f"{cell}: port {', '.join(missing)} of the CDL has no label in the top cell")
    return found


def um(v: int) -> str:
    """A length in nm as um, with no trailing zeros: 1440 -> 1.44, -220 -> -0.22."""
    return _decimal(v, NM_PER_UM, 3)


def um2(a: int) -> str:
    """An area in nm2 as um2, exact: 241800 -> 0.2418."""
    return _decimal(a, NM2_PER_UM2, 6)


def _decimal(v: int, scale: int, digits: int) -> str:
    whole, part = divmod(abs(v), scale)
    text = str(whole) if part == 0 else f"{whole}.{part:0{digits}d}".rstrip("0")
    return ("-" if v < 0 else "") + text


def rectangles(region: kdb.Region, what: str) -> list[kdb.Box]:
    """The merged region as non-overlapping rectangles, in a fixed order."""
    # prefer horizontal pieces, so a rail stays one full-width rectangle
    boxes = []
    for piece in region.merged().decompose_convex_to_region(kdb.Polygon.PO_horizontal).each():
        if not piece.is_box():
            b = piece.bbox()
            raise LefError(f"{what} has a shape that is not Manhattan near"
                           f" ({um(b.left)}, {um(b.bottom)}) um")
        boxes.append(piece.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def layer_lines(layers: list[tuple[str, kdb.Region]], indent: str, what: str) -> list[str]:
    out = []
    for name, region in layers:
        if region.is_empty():
            continue
        out.append(f"{indent}LAYER {name} ;")
        for b in rectangles(region, f"{what} {name}"):
            out.append(f"{indent}  RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;")
    return out


def pin_lines(port: Port, conn: Connectivity, net: kdb.Net) -> list[str]:
    out = [f"  PIN {port.name}", f"    DIRECTION {port.direction} ;", f"    USE {port.use} ;"]
    if port.use != "SIGNAL":
        out.append("    SHAPE ABUTMENT ;")
    else:
        gate = conn.area(net, conn.gate)
        diff = conn.area(net, conn.diff)
        if gate == 0 and diff == 0:
            raise LefError(f"pin {port.name} reaches no device: its net has no gate and no diffusion")
        # write the model before the gate area it qualifies; diffusion area has none
        if diff:
            out.append(f"    ANTENNADIFFAREA {um2(diff)} LAYER Metal1 ;")
        if gate:
            out.append("    ANTENNAMODEL OXIDE1 ;")
            out.append(f"      ANTENNAGATEAREA {um2(gate)} LAYER Metal1 ;")
    out.append("    PORT")
    port_layers = [(name, conn.shapes(net, region)) for name, region in conn.abstract_layers()]
    out += layer_lines(port_layers, "      ", f"pin {port.name}")
    out += ["    END", f"  END {port.name}"]
    return out


def write_lef(gds_path: str | Path, cdl_path: str | Path, cell: str) -> str:
    """The LEF abstract of CELL as text; an unsound input raises LefError."""
    ports = read_ports(cdl_path, cell)
    layout, top = read_top(gds_path, cell)
    box = pr_boundary(layout, top)
    conn = Connectivity(layout, top)
    nets = port_nets(conn, top_labels(layout, top), ports, cell)

    # header and macro
    signal = any(p.use == "SIGNAL" for p in ports)
    out = [
        f"# LEF abstract of {cell}, generated by `python -m entrysync.views.lef {cell}`",
        f"# from {Path(gds_path).as_posix()} and {Path(cdl_path).as_posix()}; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS CORE ;" if signal else "  CLASS CORE WELLTAP ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]

    # pins
    owned = {name: kdb.Region() for name, _ in conn.abstract_layers()}
    for port in ports:
        out += pin_lines(port, conn, nets[port.name])
        for name, region in conn.abstract_layers():
            owned[name] += conn.shapes(nets[port.name], region)

    # obstructions, with the cuts, so the block router keeps its own vias clear of them
    obs = layer_lines([(name, region - owned[name]) for name, region in conn.abstract_layers()],
                      "    ", "OBS")
    if obs:
        out += ["  OBS", *obs, "  END"]
    out += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(out) + "\n"


class _Parser(argparse.ArgumentParser):
    def error(self, message: str):  # one line, not argparse's usage block
        raise LefError(message)


def main(argv: list[str] | None = None) -> int:
    parser = _Parser(prog="python -m entrysync.views.lef",
                     description="Write the LEF abstract of a cell from its GDS and CDL.")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--cdl", help="default build/cdl/CELL.cdl")
    parser.add_argument("--out", help="default build/lef/CELL.lef")
    try:
        args = parser.parse_args(argv)
        gds = args.gds or f"build/gds/{args.cell}.gds"
        cdl = args.cdl or f"build/cdl/{args.cell}.cdl"
        out = Path(args.out or f"build/lef/{args.cell}.lef")
        text = write_lef(gds, cdl, args.cell)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_bytes(text.encode())
    except LefError as e:
        print(f"lef: {e}", file=sys.stderr)
        return 1
    except Exception as e:  # one line on any error, klayout's own included
        first = (str(e).splitlines() or [""])[0]
        print(f"lef: {type(e).__name__}: {first}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
