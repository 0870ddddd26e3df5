from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from entrysync.views.lef import LefError, write_lef

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lef"
INV = "lef_toy_inv"
TAP = "lef_toy_tap"
PAIR = "lef_toy_pair"
STAGE = "lef_toy_stage"

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Metal1.pin": (8, 2), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "Metal3.pin": (30, 2), "prBoundary": (189, 4)}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

# toy inverter, um as (left, bottom, right, top)
NMOS = (0.31, 0.59, 1.12, 1.33)
PMOS = (0.31, 2.07, 1.12, 3.19)
GATE = (0.65, 0.41, 0.78, 3.37)          # one GatPoly stripe across both Activ
GATE_PAD = (0.30, 1.56, 0.78, 1.84)      # GatPoly between the devices, under the A contact
A_CONT = (0.37, 1.62, 0.53, 1.78)
A_PAD = (0.30, 1.55, 0.60, 1.85)
DRAIN_CONTS = [(0.87, 0.88, 1.03, 1.04), (0.87, 2.55, 1.03, 2.71)]
SOURCE_CONTS = [(0.40, 0.88, 0.56, 1.04), (0.40, 2.55, 0.56, 2.71)]
Y_STRAP = (0.86, 0.80, 1.10, 2.85)
VSS_RAIL = (0.0, -0.22, 1.44, 0.22)
VDD_RAIL = (0.0, 3.56, 1.44, 4.00)
VSS_STRAP = (0.36, 0.0, 0.60, 1.10)
VDD_STRAP = (0.36, 2.45, 0.60, 3.78)
LOOSE = (1.20, 1.40, 1.38, 2.00)         # internal Metal1 on no port's net


def toy_inv() -> dict:
    return {
        "prBoundary": [(0.0, 0.0, 1.44, 3.78)],
        "Activ": [NMOS, PMOS],
        "GatPoly": [GATE, GATE_PAD],
        "Cont": [A_CONT, *DRAIN_CONTS, *SOURCE_CONTS],
        "Metal1": [VSS_RAIL, VDD_RAIL, VSS_STRAP, VDD_STRAP, A_PAD, Y_STRAP, LOOSE],
        "Metal1.pin": [VSS_RAIL, VDD_RAIL, A_PAD, Y_STRAP],
        "labels": [("VSS", "Metal1", 0.72, 0.0), ("VDD", "Metal1", 0.72, 3.78),
                   ("A", "Metal1", 0.45, 1.70), ("Y", "Metal1", 0.98, 1.70)],
    }


def toy_inv_via1() -> dict:
    """The toy inverter with Y labelled on Metal2 over a Via1, and loose Metal2 over a Via1."""
    spec = toy_inv()
    spec["Via1"] = [(0.89, 2.20, 1.08, 2.39), (0.105, 3.005, 0.295, 3.195)]
    spec["Metal1"] = spec["Metal1"] + [(0.05, 2.95, 0.35, 3.25)]
    spec["Metal2"] = [(0.80, 2.15, 1.40, 2.44), (0.10, 2.90, 0.30, 3.30)]
    spec["labels"] = [lb for lb in spec["labels"] if lb[0] != "Y"] + [("Y", "Metal2", 1.30, 2.30)]
    return spec


def toy_tap() -> dict:
    return {
        "prBoundary": [(0.0, 0.0, 0.48, 3.78)],
        "Metal1": [(0.0, -0.22, 0.48, 0.22), (0.0, 3.56, 0.48, 4.00)],
        "labels": [("VSS", "Metal1", 0.24, 0.0), ("VDD", "Metal1", 0.24, 3.78)],
    }


def nm(v: float) -> int:
    return round(v * 1000)


def box(r, dx: float = 0.0, dy: float = 0.0) -> kdb.Box:
    return kdb.Box(nm(r[0] + dx), nm(r[1] + dy), nm(r[2] + dx), nm(r[3] + dy))


def write_gds(spec: dict, path: Path, cell: str, in_subcell: tuple[str, ...] = ()) -> Path:
    """Write SPEC as a GDS, with the layers in IN_SUBCELL in an offset subcell."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    sub = layout.create_cell(cell + "_dev") if in_subcell else None
    shift = (0.96, 0.42)  # the subcell draws at minus this and is placed at plus this
    for name, shapes in spec.items():
        if name == "labels":
            continue
        li = layout.layer(*LAYERS[name])
        for r in shapes:
            if name in in_subcell:
                sub.shapes(li).insert(box(r, -shift[0], -shift[1]))
            else:
                top.shapes(li).insert(box(r))
    for text, metal, x, y in spec.get("labels", []):
        top.shapes(layout.layer(*TEXT_LAYERS[metal])).insert(kdb.Text(text, kdb.Trans(nm(x), nm(y))))
    if sub is not None:
        top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(nm(shift[0]), nm(shift[1]))))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def lef_of(tmp_path: Path, spec: dict, cell: str = INV, cdl: Path | None = None, **kw) -> str:
    gds = write_gds(spec, tmp_path / "gds" / f"{cell}.gds", cell, **kw)
    return write_lef(gds, cdl or CASES / f"{cell}.cdl", cell)


def pins(lef: str) -> dict[str, str]:
    """Each PIN block by name, in file order."""
    return dict(re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", lef, re.M | re.S))


def obs(lef: str) -> str:
    m = re.search(r"^  OBS\n(.*?)^  END$", lef, re.M | re.S)
    return m.group(1) if m else ""


def figure(block: str, keyword: str) -> float:
    found = re.findall(rf"^\s*{keyword} (\S+) LAYER Metal1 ;$", block, re.M)
    assert len(found) == 1, f"expected one {keyword} in:\n{block}"
    return float(found[0])


def rect_line(r) -> str:
    return "RECT " + " ".join(f"{v:g}" for v in r) + " ;"


# hand-computed figures, um2
W_N = NMOS[3] - NMOS[1]                 # 0.74 um
W_P = PMOS[3] - PMOS[1]                 # 1.12 um
L_GATE = GATE[2] - GATE[0]              # 0.13 um
GATE_AREA = (W_N + W_P) * L_GATE        # 0.2418 um2
DRAIN_AREA = (NMOS[2] - GATE[2]) * W_N + (PMOS[2] - GATE[2]) * W_P  # 0.6324 um2


# abstract of the toy inverter

def test_macro_size_site_and_class(tmp_path):
    lef = lef_of(tmp_path, toy_inv())
    assert "  SIZE 1.44 BY 3.78 ;\n" in lef
    assert "  SITE CoreSite ;\n" in lef
    assert "  CLASS CORE ;\n" in lef
    assert "  FOREIGN lef_toy_inv 0 0 ;\n" in lef
    lines = lef.splitlines()
    assert lines[0].startswith("# ") and "python -m entrysync.views.lef lef_toy_inv" in lines[0]
    assert "do not edit" in lines[1]
    assert lines[2:5] == ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    assert lines[-2:] == ["", "END LIBRARY"] and "END lef_toy_inv" in lines


def test_pins_keep_cdl_order_and_directions(tmp_path):
    blocks = pins(lef_of(tmp_path, toy_inv()))
    assert list(blocks) == ["A", "Y", "VDD", "VSS"]
    assert "DIRECTION INPUT ;" in blocks["A"] and "USE SIGNAL ;" in blocks["A"]
    assert "DIRECTION OUTPUT ;" in blocks["Y"] and "USE SIGNAL ;" in blocks["Y"]
    for name, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        assert "DIRECTION INOUT ;" in blocks[name]
        assert f"USE {use} ;" in blocks[name] and "SHAPE ABUTMENT ;" in blocks[name]
        assert "ANTENNA" not in blocks[name]


def test_port_metal_is_merged_into_rectangles(tmp_path):
    blocks = pins(lef_of(tmp_path, toy_inv()))
    assert rect_line(A_PAD) in blocks["A"]
    assert rect_line(Y_STRAP) in blocks["Y"]
    # rail stays whole, strap adds only the rest
    assert rect_line(VSS_RAIL) in blocks["VSS"]
    assert rect_line((0.36, 0.22, 0.60, 1.10)) in blocks["VSS"]
    assert rect_line(VDD_RAIL) in blocks["VDD"]
    assert rect_line((0.36, 2.45, 0.60, 3.56)) in blocks["VDD"]


def test_gate_area_of_input(tmp_path):
    a = pins(lef_of(tmp_path, toy_inv()))["A"]
    assert "ANTENNAMODEL OXIDE1 ;" in a
    assert figure(a, "ANTENNAGATEAREA") == pytest.approx(GATE_AREA, abs=1e-4)
    assert "ANTENNADIFFAREA" not in a


def test_drain_area_of_output(tmp_path):
    y = pins(lef_of(tmp_path, toy_inv()))["Y"]
    assert figure(y, "ANTENNADIFFAREA") == pytest.approx(DRAIN_AREA, abs=1e-4)
    assert "ANTENNAGATEAREA" not in y and "ANTENNAMODEL" not in y


def test_unlabelled_metal_is_obstruction(tmp_path):
    lef = lef_of(tmp_path, toy_inv())
    assert "    LAYER Metal1 ;\n      " + rect_line(LOOSE) in obs(lef)
    for name, block in pins(lef).items():
        assert rect_line(LOOSE) not in block, name
    assert "LAYER Metal2" not in lef


def test_same_inputs_give_same_bytes(tmp_path):
    gds = write_gds(toy_inv(), tmp_path / f"{INV}.gds", INV)
    first = write_lef(gds, CASES / f"{INV}.cdl", INV)
    second = write_lef(gds, CASES / f"{INV}.cdl", INV)
    assert first.encode() == second.encode()
    assert not re.search(r"\d\d:\d\d|\d{4}-\d\d-\d\d", first)


# areas not swapped

def test_gate_and_drain_areas_land_under_their_own_keywords(tmp_path):
    # longer gate and shorter drain, so the two areas differ
    spec = toy_inv()
    gate = (0.65, 0.41, 0.85, 3.37)
    spec["GatPoly"] = [gate, (0.30, 1.56, 0.85, 1.84)]
    spec["Activ"] = [(0.31, 0.59, 1.09, 1.33), (0.31, 2.07, 1.09, 3.19)]
    spec["Cont"] = [A_CONT, (0.90, 0.88, 1.06, 1.04), (0.90, 2.55, 1.06, 2.71), *SOURCE_CONTS]
    spec["Metal1"] = [VSS_RAIL, VDD_RAIL, VSS_STRAP, VDD_STRAP, A_PAD, (0.89, 0.80, 1.10, 2.85)]
    spec["Metal1.pin"] = []
    gate_area = (W_N + W_P) * (gate[2] - gate[0])        # 0.372 um2
    drain_area = (1.09 - gate[2]) * (W_N + W_P)          # 0.4464 um2
    assert abs(gate_area - drain_area) > 0.05
    blocks = pins(lef_of(tmp_path, spec))
    assert figure(blocks["A"], "ANTENNAGATEAREA") == pytest.approx(gate_area, abs=1e-4)
    assert figure(blocks["Y"], "ANTENNADIFFAREA") == pytest.approx(drain_area, abs=1e-4)
    assert "ANTENNADIFFAREA" not in blocks["A"] and "ANTENNAGATEAREA" not in blocks["Y"]


def test_pin_on_gate_and_diffusion_gets_both(tmp_path):
    # activ island on A, 0.24 x 0.30 um
    spec = toy_inv()
    island = (0.02, 1.55, 0.26, 1.85)
    spec["Activ"].append(island)
    spec["Cont"].append((0.06, 1.62, 0.22, 1.78))
    spec["Metal1"].append((0.02, 1.55, 0.30, 1.85))
    a = pins(lef_of(tmp_path, spec))["A"]
    assert figure(a, "ANTENNAGATEAREA") == pytest.approx(GATE_AREA, abs=1e-4)
    assert figure(a, "ANTENNADIFFAREA") == pytest.approx(0.24 * 0.30, abs=1e-4)
    assert a.index("ANTENNADIFFAREA") < a.index("ANTENNAMODEL OXIDE1") < a.index("ANTENNAGATEAREA")


# hierarchy and metal2

def test_subcell_shapes_are_flattened(tmp_path):
    flat = lef_of(tmp_path / "flat", toy_inv())
    deep = lef_of(tmp_path / "deep", toy_inv(), in_subcell=("Activ", "GatPoly", "Cont", "Metal1"))

    def body(lef: str) -> list[str]:
        return [line for line in lef.splitlines() if not line.startswith("#")]

    assert body(deep) == body(flat)


def test_metal2_joins_the_net_through_via1(tmp_path):
    # Y labelled on metal2 joined by a via, plus a loose metal2 piece
    spec = toy_inv()
    spec["Via1"] = [(0.89, 2.20, 1.08, 2.39)]
    spec["Metal2"] = [(0.80, 2.15, 1.40, 2.44), (0.10, 2.90, 0.30, 3.30)]
    spec["labels"] = [lb for lb in spec["labels"] if lb[0] != "Y"] + [("Y", "Metal2", 1.30, 2.30)]
    lef = lef_of(tmp_path, spec)
    y = pins(lef)["Y"]
    assert rect_line(Y_STRAP) in y
    assert "      LAYER Metal2 ;\n        " + rect_line((0.80, 2.15, 1.40, 2.44)) in y
    assert "    LAYER Metal2 ;\n      " + rect_line((0.10, 2.90, 0.30, 3.30)) in obs(lef)


def test_via1_goes_with_its_net_or_into_the_obstructions(tmp_path):
    lef = lef_of(tmp_path, toy_inv_via1())
    assert "      LAYER Via1 ;\n        " + rect_line((0.89, 2.20, 1.08, 2.39)) in pins(lef)["Y"]
    assert "    LAYER Via1 ;\n      " + rect_line((0.105, 3.005, 0.295, 3.195)) in obs(lef)
    assert "LAYER Via1" not in pins(lef)["A"]


def test_rails_only_cell_is_welltap(tmp_path):
    lef = lef_of(tmp_path, toy_tap(), cell=TAP)
    assert "  CLASS CORE WELLTAP ;\n" in lef
    assert "  SIZE 0.48 BY 3.78 ;\n" in lef
    assert list(pins(lef)) == ["VDD", "VSS"]
    assert "ANTENNA" not in lef and "OBS" not in lef


# cells of several stages

STAGE_WIDTH = 1.92
CLK_ACTIV = (1.20, 0.40, 1.80, 0.90)
CLK_GATE = (1.44, 0.30, 1.57, 2.25)
CLK_PAD = (1.40, 1.90, 1.70, 2.25)        # GatPoly and Metal1 under the CLK contact
CLK_CONT = (1.47, 2.00, 1.63, 2.16)
CLK_SIDE_CONTS = [(1.24, 0.57, 1.40, 0.73), (1.61, 0.57, 1.77, 0.73)]
CLK_SIDE_STRAPS = [(1.20, 0.0, 1.42, 0.80), (1.59, 0.0, 1.81, 0.80)]
CLK_GATE_AREA = (CLK_GATE[2] - CLK_GATE[0]) * (CLK_ACTIV[3] - CLK_ACTIV[1])  # 0.065 um2

# stacks of the pair at (x, y) of each Metal3 track
Q1_AT, D2_AT = (0.98, 1.68), (STAGE_WIDTH + 0.45, 1.68)
CLK_AT = [(1.55, 2.10), (STAGE_WIDTH + 1.55, 2.10)]
CLK_WIRE = (0.105, 2.00, 2 * STAGE_WIDTH - 0.105, 2.20)
LINK_WIRE = (0.88, 1.58, 2.47, 1.78)      # stage 1's Q to stage 2's D, net q1


def box_at(r, dx: float) -> tuple:
    return (r[0] + dx, r[1], r[2] + dx, r[3])


def toy_stage() -> dict:
    """The toy inverter widened by a gate on CLK whose source and drain lie on VSS."""
    return {
        "prBoundary": [(0.0, 0.0, STAGE_WIDTH, 3.78)],
        "Activ": [NMOS, PMOS, CLK_ACTIV],
        "GatPoly": [GATE, GATE_PAD, CLK_GATE, CLK_PAD],
        "Cont": [A_CONT, *DRAIN_CONTS, *SOURCE_CONTS, CLK_CONT, *CLK_SIDE_CONTS],
        "Metal1": [(0.0, -0.22, STAGE_WIDTH, 0.22), (0.0, 3.56, STAGE_WIDTH, 4.00),
                   VSS_STRAP, VDD_STRAP, A_PAD, Y_STRAP, CLK_PAD, *CLK_SIDE_STRAPS],
        "labels": [("VSS", "Metal1", 0.96, 0.0), ("VDD", "Metal1", 0.96, 3.78),
                   ("D", "Metal1", 0.45, 1.70), ("Q", "Metal1", 0.98, 1.70),
                   ("CLK", "Metal1", 1.55, 2.10)],
    }


def stack(x: float, y: float) -> dict:
    """A Metal1 landing, Via1, a vertical Metal2 box and Via2 centred on (X, Y)."""
    cut = (x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    return {"Metal1": [(x - 0.145, y - 0.105, x + 0.145, y + 0.105)], "Via1": [cut],
            "Metal2": [(x - 0.10, y - 0.36, x + 0.10, y + 0.36)], "Via2": [cut]}


def toy_pair() -> dict:
    """The top cell of two toy stages, with CLK and the link between them on Metal3."""
    width = 2 * STAGE_WIDTH
    spec: dict = {"prBoundary": [(0.0, 0.0, width, 3.78)], "Metal1": [], "Via1": [],
                  "Metal2": [], "Via2": []}
    for at in (Q1_AT, D2_AT, *CLK_AT):
        for name, shapes in stack(*at).items():
            spec[name] += shapes
    spec["Metal3"] = [CLK_WIRE, LINK_WIRE]
    spec["Metal3.pin"] = [CLK_WIRE]
    spec["Metal1.pin"] = [A_PAD, box_at(Y_STRAP, STAGE_WIDTH),
                          (0.0, -0.22, width, 0.22), (0.0, 3.56, width, 4.00)]
    spec["labels"] = [("D", "Metal1", 0.45, 1.70), ("Q", "Metal1", STAGE_WIDTH + 0.98, 1.70),
                      ("CLK", "Metal3", STAGE_WIDTH, 2.10),
                      ("VDD", "Metal1", STAGE_WIDTH, 3.78), ("VSS", "Metal1", STAGE_WIDTH, 0.0)]
    return spec


def draw(layout: kdb.Layout, cell: kdb.Cell, spec: dict):
    for name, shapes in spec.items():
        if name == "labels":
            continue
        for r in shapes:
            cell.shapes(layout.layer(*LAYERS[name])).insert(box(r))
    for text, metal, x, y in spec.get("labels", []):
        label = kdb.Text(text, kdb.Trans(nm(x), nm(y)))
        cell.shapes(layout.layer(*TEXT_LAYERS[metal])).insert(label)


def pair_lef(tmp_path: Path, spec: dict) -> str:
    """The LEF of SPEC as the top cell over two toy stages abutted."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(PAIR)
    stage = layout.create_cell(STAGE)
    draw(layout, stage, toy_stage())
    draw(layout, top, spec)
    for x in (0.0, STAGE_WIDTH):
        top.insert(kdb.CellInstArray(stage.cell_index(), kdb.Trans(nm(x), 0)))
    gds = tmp_path / f"{PAIR}.gds"
    layout.write(str(gds))
    return write_lef(gds, CASES / f"{PAIR}.cdl", PAIR)


def layer_block(block: str, layer: str, indent: str) -> list[str]:
    """The RECT lines under one LAYER of a PORT or OBS block."""
    m = re.search(rf"^{indent}LAYER {layer} ;\n((?:{indent}  RECT .*\n)+)", block, re.M)
    return [line.strip() for line in m.group(1).splitlines()] if m else []


def test_pair_clock_gets_its_metal3_wire_as_a_port(tmp_path):
    clk = pins(pair_lef(tmp_path, toy_pair()))["CLK"]
    assert layer_block(clk, "Metal3", "      ") == [rect_line(CLK_WIRE)]
    assert layer_block(clk, "Metal1", "      ") == [rect_line(CLK_PAD),
                                                   rect_line(box_at(CLK_PAD, STAGE_WIDTH))]
    for layer in ("Via1", "Via2"):
        assert layer_block(clk, layer, "      ") == [rect_line(stack(*at)["Via1"][0])
                                                    for at in CLK_AT], layer
    assert layer_block(clk, "Metal2", "      ") == [rect_line(stack(*at)["Metal2"][0])
                                                  for at in CLK_AT]
    # port written bottom up
    layers = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
    order = [clk.index(f"LAYER {name} ;") for name in layers]
    assert order == sorted(order)


def test_pair_inner_net_is_an_obstruction_up_to_metal3(tmp_path):
    lef = pair_lef(tmp_path, toy_pair())
    assert layer_block(obs(lef), "Metal3", "    ") == [rect_line(LINK_WIRE)]
    assert layer_block(obs(lef), "Via2", "    ") == [rect_line(stack(*Q1_AT)["Via2"][0]),
                                                   rect_line(stack(*D2_AT)["Via2"][0])]
    assert rect_line(stack(*Q1_AT)["Metal2"][0]) in layer_block(obs(lef), "Metal2", "    ")
    for name, block in pins(lef).items():
        assert rect_line(LINK_WIRE) not in block, name


def test_pair_antenna_areas_cover_every_stage_the_net_reaches(tmp_path):
    blocks = pins(pair_lef(tmp_path, toy_pair()))
    assert figure(blocks["CLK"], "ANTENNAGATEAREA") == pytest.approx(2 * CLK_GATE_AREA, abs=1e-4)
    assert figure(blocks["D"], "ANTENNAGATEAREA") == pytest.approx(GATE_AREA, abs=1e-4)
    assert figure(blocks["Q"], "ANTENNADIFFAREA") == pytest.approx(DRAIN_AREA, abs=1e-4)
    assert "ANTENNADIFFAREA" not in blocks["CLK"] and "ANTENNADIFFAREA" not in blocks["D"]


def test_pair_pins_come_from_top_cell_labels_only(tmp_path):
    # stage 1's Q and stage 2's D label the link in the subcell, and name nothing
    lef = pair_lef(tmp_path, toy_pair())
    assert list(pins(lef)) == ["D", "CLK", "Q", "VDD", "VSS"]
    assert rect_line(A_PAD) in pins(lef)["D"]
    assert rect_line(box_at(Y_STRAP, STAGE_WIDTH)) in pins(lef)["Q"]
    assert rect_line((0.0, -0.22, 2 * STAGE_WIDTH, 0.22)) in pins(lef)["VSS"]


def test_pair_label_in_a_stage_names_nothing(tmp_path):
    spec = drop_label(toy_pair(), "CLK")
    with pytest.raises(LefError, match=r"port CLK .*no label in the top cell"):
        pair_lef(tmp_path, spec)


def test_metal3_label_on_no_metal3_fails(tmp_path):
    # on stage 1's D pad, which is Metal1 only
    spec = drop_label(toy_pair(), "CLK")
    spec["labels"].append(("CLK", "Metal3", 0.45, 1.70))
    with pytest.raises(LefError, match=r"label CLK at \(0.45, 1.7\) um is not on Metal3"):
        pair_lef(tmp_path, spec)


def test_port_label_on_another_port_metal3_fails(tmp_path):
    spec = drop_label(toy_pair(), "Q")
    spec["labels"].append(("Q", "Metal3", 3.00, 2.10))
    with pytest.raises(LefError, match=r"labels CLK and Q lie on one net"):
        pair_lef(tmp_path, spec)


# output of the single-stage toys

@pytest.mark.parametrize("expected, cell, spec", [
    ("lef_toy_inv.lef", INV, toy_inv),
    ("lef_toy_inv_via1.lef", INV, toy_inv_via1),
    ("lef_toy_tap.lef", TAP, toy_tap),
])
def test_single_stage_toys_keep_their_bytes(tmp_path, monkeypatch, expected, cell, spec):
    # run in the folder of the inputs, so the header names them by relative paths
    monkeypatch.chdir(tmp_path)
    write_gds(spec(), tmp_path / f"{cell}.gds", cell)
    (tmp_path / f"{cell}.cdl").write_text((CASES / f"{cell}.cdl").read_text())
    lef = write_lef(f"{cell}.gds", f"{cell}.cdl", cell)
    assert lef.encode() == (CASES / expected).read_bytes()



# errors

def drop_label(spec: dict, name: str) -> dict:
    spec["labels"] = [lb for lb in spec["labels"] if lb[0] != name]
    return spec


def test_missing_label_fails(tmp_path):
    with pytest.raises(LefError, match=r"port A .*no label"):
        lef_of(tmp_path, drop_label(toy_inv(), "A"))


def test_label_not_on_metal_fails(tmp_path):
    spec = drop_label(toy_inv(), "A")
    spec["labels"].append(("A", "Metal1", 1.30, 3.00))
    with pytest.raises(LefError, match=r"label A at \(1.3, 3\) um is not on Metal1"):
        lef_of(tmp_path, spec)


def test_label_that_names_no_port_fails(tmp_path):
    spec = toy_inv()
    spec["labels"].append(("Z", "Metal1", 1.30, 1.70))
    with pytest.raises(LefError, match=r"label Z .*names no port"):
        lef_of(tmp_path, spec)


def test_two_port_labels_on_one_net_fail(tmp_path):
    spec = toy_inv()
    spec["labels"].append(("Y", "Metal1", 0.45, 1.60))
    with pytest.raises(LefError, match=r"labels A and Y lie on one net"):
        lef_of(tmp_path, spec)


def test_one_name_on_two_nets_fails(tmp_path):
    spec = toy_inv()
    spec["labels"].append(("A", "Metal1", 1.30, 1.70))
    with pytest.raises(LefError, match=r"label A lies on two separate nets"):
        lef_of(tmp_path, spec)


def test_label_in_a_subcell_does_not_name_a_net(tmp_path):
    gds = write_gds(drop_label(toy_inv(), "A"), tmp_path / f"{INV}.gds", INV)
    layout = kdb.Layout()
    layout.read(str(gds))
    sub = layout.create_cell("lef_toy_label")
    sub.shapes(layout.layer(8, 25)).insert(kdb.Text("A", kdb.Trans(450, 1700)))
    layout.cell(INV).insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans()))
    layout.write(str(gds))
    with pytest.raises(LefError, match=r"port A .*no label in the top cell"):
        write_lef(gds, CASES / f"{INV}.cdl", INV)


def test_missing_pr_boundary_fails(tmp_path):
    spec = toy_inv()
    del spec["prBoundary"]
    with pytest.raises(LefError, match=r"no prBoundary"):
        lef_of(tmp_path, spec)


def test_boundary_off_the_site_fails(tmp_path):
    spec = toy_inv()
    spec["prBoundary"] = [(0.0, 0.0, 1.40, 3.78)]
    with pytest.raises(LefError, match=r"CoreSite"):
        lef_of(tmp_path, spec)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LefError, match=r"no GDS file"):
        write_lef(tmp_path / "nothing.gds", CASES / f"{INV}.cdl", INV)


def test_missing_cdl_fails(tmp_path):
    gds = write_gds(toy_inv(), tmp_path / f"{INV}.gds", INV)
    with pytest.raises(LefError, match=r"no CDL file"):
        write_lef(gds, tmp_path / "nothing.cdl", INV)


def test_gds_without_the_cell_fails(tmp_path):
    gds = write_gds(toy_inv(), tmp_path / "nokit.gds", "nokit_inv")
    with pytest.raises(LefError, match=r"has no cell lef_toy_inv"):
        write_lef(gds, CASES / f"{INV}.cdl", INV)


def test_pin_that_reaches_no_device_fails(tmp_path):
    spec = toy_inv()
    spec["Cont"] = [c for c in spec["Cont"] if c not in DRAIN_CONTS]
    with pytest.raises(LefError, match=r"pin Y reaches no device"):
        lef_of(tmp_path, spec)


def test_non_manhattan_metal_fails(tmp_path):
    gds = write_gds(toy_inv(), tmp_path / f"{INV}.gds", INV)
    layout = kdb.Layout()
    layout.read(str(gds))
    poly = kdb.Polygon([kdb.Point(1200, 2400), kdb.Point(1380, 2400), kdb.Point(1380, 2580)])
    layout.cell(INV).shapes(layout.layer(8, 0)).insert(poly)
    layout.write(str(gds))
    with pytest.raises(LefError, match=r"not Manhattan"):
        write_lef(gds, CASES / f"{INV}.cdl", INV)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("*.PININFO A:I Y:O VDD:B VSS:B\n", ""), r"no direction for A, Y, VDD, VSS"),
    (lambda t: t.replace("A:I", "A:Q"), r"cannot parse the \*\.PININFO entry 'A:Q'"),
    (lambda t: t.replace(".SUBCKT lef_toy_inv", ".SUBCKT nokit_inv"), r"no \.SUBCKT lef_toy_inv"),
    (lambda t: t.replace(".ENDS lef_toy_inv\n", ""), r"has no \.ENDS"),
])
def test_unsound_cdl_fails(tmp_path, edit, message):
    cdl = tmp_path / f"{INV}.cdl"
    cdl.write_text(edit((CASES / f"{INV}.cdl").read_text()))
    with pytest.raises(LefError, match=message):
        lef_of(tmp_path, toy_inv(), cdl=cdl)


# command line

def run_cli(*args: str, cwd: Path) -> subprocess.CompletedProcess:
    # set PYTHONPATH, because the project runs from its source tree, never installed
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", "entrysync.views.lef", *args],
                          cwd=cwd, capture_output=True, text=True, env=env)


def test_cli_writes_the_default_paths(tmp_path):
    write_gds(toy_inv(), tmp_path / "build" / "gds" / f"{INV}.gds", INV)
    (tmp_path / "build" / "cdl").mkdir(parents=True)
    (tmp_path / "build" / "cdl" / f"{INV}.cdl").write_text((CASES / f"{INV}.cdl").read_text())
    done = run_cli(INV, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    out = (tmp_path / "build" / "lef" / f"{INV}.lef").read_bytes()
    assert b"from build/gds/lef_toy_inv.gds and build/cdl/lef_toy_inv.cdl" in out
    again = run_cli(INV, "--out", "again.lef", cwd=tmp_path)
    assert again.returncode == 0, again.stderr
    assert (tmp_path / "again.lef").read_bytes() == out


def test_cli_error_is_one_line(tmp_path):
    done = run_cli(INV, "--gds", "missing.gds", "--cdl", str(CASES / f"{INV}.cdl"), cwd=tmp_path)
    assert done.returncode != 0
    assert done.stderr.strip().count("\n") == 0 and "no GDS file missing.gds" in done.stderr
    assert not (tmp_path / "build").exists()


def test_cli_usage_error_is_one_line(tmp_path):
    done = run_cli(cwd=tmp_path)
    assert done.returncode != 0
    assert done.stderr.strip() and done.stderr.strip().count("\n") == 0
