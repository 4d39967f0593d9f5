import sys
import tomllib
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = Path(__file__).resolve().parent / "templates"
# the cells that the sizer writes values for, and the top cell that wires them
SIZED_CELLS = ("polyphase", "doubler_core", "output_buffer", "bias_enable")
CELLS = SIZED_CELLS + ("xband_source",)
# testbenches whose drive and load the sizer gives
BENCHES = ("core_tran",)


def um(value):
    """Format a length in um as SPICE metres."""
    return f"{value:g}e-6"


def load_design(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def render(cell, design, design_file, suffix="spice"):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template(f"{cell}.{suffix}.j2")
    return template.render(design=design, design_file=design_file, um=um)


def main(argv=None):
    """Render the cells, and the testbenches beside them or in benches/ by default."""
    argv = sys.argv[1:] if argv is None else argv
    design_file = argv[0] if argv else "design/xband_source.toml"
    out_dir = Path(argv[1]) if len(argv) > 1 else ROOT / "cells"
    bench_dir = out_dir if len(argv) > 1 else ROOT / "benches"
    design = load_design(ROOT / design_file if not Path(design_file).is_absolute() else design_file)
    out_dir.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        text = render(cell, design, design_file)
        (out_dir / f"{cell}.spice").write_text(text)
        print(f"rendered {out_dir / (cell + '.spice')}")
    for bench in BENCHES:
        (bench_dir / f"{bench}.sp").write_text(render(bench, design, design_file, "sp"))
        print(f"rendered {bench_dir / (bench + '.sp')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
