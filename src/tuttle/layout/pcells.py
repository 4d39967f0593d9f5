import json
import os
import tomllib
from pathlib import Path

import pya

ROOT = Path(os.environ.get("TUTTLE_ROOT", Path(__file__).resolve().parents[3]))
DESIGN = ROOT / os.environ.get("TUTTLE_DESIGN", "design/xband_source.toml")
OUT = ROOT / "build" / "layout"
LIBRARY = "SG13_dev"

# layers whose shapes become pins, and the kit's marker layers that are kept in the record
PIN_LAYERS = {(8, 2): "Metal1", (10, 2): "Metal2"}
RECORDED = {(36, 0): "MIM", (67, 0): "Metal5", (126, 0): "TopMetal1", (1, 0): "Activ", (14, 0): "pSD",
            (6, 0): "Cont", (8, 0): "Metal1"}


def um(value):
    return f"{value:g}u"


def variants(design):
    core = design["doubler_core"]
    quad, pair, tail = core["quad"], core["pair"], core["tail"]

    def npn(part):
        return "npn13G2", {"Nx": int(part["nx"]), "le": um(part["le"]), "we": "0.07u"}

    def rppd(part):
        return "rppd", {"w": um(part["w"]), "l": um(part["l"])}

    def cmim(part):
        return "cmim", {"w": um(part["w"]), "l": um(part["l"])}

    return {
        "npn_quad": npn(quad),
        "npn_pair": npn(pair),
        "npn_tail": npn(tail),
        "rppd_load": rppd(core["load"]),
        "rppd_highpass": rppd(core["highpass_resistor"]),
        "rppd_degeneration": rppd(core["degeneration"]),
        "rppd_block_bias": rppd(core["degeneration_bias"]),
        "rppd_tail": rppd(core["tail_resistor"]),
        "cmim_load": cmim(core["load_cap"]),
        "cmim_highpass": cmim(core["highpass_cap"]),
        "cmim_degeneration": cmim(core["degeneration_cap"]),
        "ptap_unit": ("ptap1", {}),
    }


def boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = pya.Region(cell.begin_shapes_rec(index)).merged()
    return [[round(c, 4) for c in (box.left, box.bottom, box.right, box.top)]
            for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in found.each())]


def npn_pins(pins):
    # the emitter is on Metal2, the collector strip lies above the base strip
    metal1 = sorted(pins["Metal1"], key=lambda box: box[1])
    return {"C": {"layer": "Metal1", "box": metal1[-1]},
            "B": {"layer": "Metal1", "box": metal1[0]},
            "E": {"layer": "Metal2", "box": pins["Metal2"][0]}}


def record(layout, cell, kind, params):
    pins = {name: boxes(layout, cell, layer) for layer, name in PIN_LAYERS.items()}
    shapes = {name: boxes(layout, cell, layer) for layer, name in RECORDED.items()}
    if kind == "npn13G2":
        named = npn_pins(pins)
    elif kind == "rppd":
        ends = sorted(pins["Metal1"], key=lambda box: box[1])
        named = {"A": {"layer": "Metal1", "box": ends[0]}, "B": {"layer": "Metal1", "box": ends[-1]}}
    elif kind == "cmim":
        named = {"top": {"layer": "TopMetal1", "box": shapes["TopMetal1"][0]},
                 "bottom": {"layer": "Metal5", "box": shapes["Metal5"][0]}}
    else:
        named = {"sub": {"layer": "Metal1", "box": pins["Metal1"][0]}}
    box = cell.dbbox()
    return {"cell": cell.name, "pcell": kind, "params": params,
            "bbox": [round(c, 4) for c in (box.left, box.bottom, box.right, box.top)],
            "pins": named, "shapes": shapes}


def main():
    with open(DESIGN, "rb") as handle:
        design = tomllib.load(handle)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001

    records = {}
    for name, (kind, params) in variants(design).items():
        variant = layout.create_cell(kind, LIBRARY, params)
        if variant is None:
            raise SystemExit(f"the {LIBRARY} library has no PCell {kind}; is KLAYOUT_PATH set to the kit?")
        static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        static.name = name
        records[name] = record(layout, static, kind, params)
        layout.delete_cell(variant.cell_index())

    OUT.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(OUT / "devices.gds"), options)
    (OUT / "devices.json").write_text(json.dumps({"design": str(DESIGN.relative_to(ROOT)), "devices": records}, indent=1) + "\n")
    print(f"wrote {OUT / 'devices.gds'} with {len(records)} device cells")


main()
