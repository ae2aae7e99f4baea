"""Draws the routed inval_bist (the flow's 6_final.odb) into doc/inval_bist.png.

This script generated doc/inval_bist.png:
    .venv/bin/python flow/plot_layout.py        (after flow/run.sh)
OpenROAD's viewer, off screen, saves the die at about 480 pixels across: signal routing,
cells and pins, with power, ground and fill cells hidden. The picture is then reduced to
a 64-colour palette so that it stays under 100 kB.
"""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
ODB = ROOT / "build/flow/results/ihp-sg13g2/inval_bist/base/6_final.odb"
PNG = ROOT / "doc/inval_bist.png"
PIXELS = 480

DRAW = """
read_db {odb}
proc draw_layout {{}} {{
  gui::clear_highlights -1
  gui::clear_selections
  gui::fit
  gui::set_display_controls "*" visible false
  gui::set_display_controls "Layers/*" visible true
  gui::set_display_controls "Nets/*" visible true
  gui::set_display_controls "Nets/Power" visible false
  gui::set_display_controls "Nets/Ground" visible false
  gui::set_display_controls "Instances/*" visible true
  gui::set_display_controls "Instances/Physical/Fill cell" visible false
  gui::set_display_controls "Shape Types/*" visible true
  gui::set_display_controls "Misc/Instances/*" visible false
  gui::set_display_controls "Misc/Instances/Pins" visible true
  gui::set_display_controls "Misc/Scale bar" visible true
  set width [ord::dbu_to_microns [[[ord::get_db_block] getDieArea] dx]]
  save_image -resolution [expr {{$width / {pixels}.0}}] {raw}
}}
gui::show draw_layout false
"""


def main() -> int:
    if not ODB.is_file():
        print(f"ERROR: no finished layout {ODB} (run flow/run.sh first)", file=sys.stderr)
        return 1
    with tempfile.TemporaryDirectory() as tmp:
        raw = Path(tmp) / "raw.png"
        tcl = Path(tmp) / "draw.tcl"
        tcl.write_text(DRAW.format(odb=ODB, raw=raw, pixels=PIXELS))
        env = dict(os.environ, QT_QPA_PLATFORM="offscreen")
        run = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], env=env,
                             capture_output=True, text=True, timeout=300)
        if run.returncode != 0 or not raw.is_file():
            print(run.stdout[-2000:], run.stderr[-2000:], file=sys.stderr)
            print("ERROR: OpenROAD drew no image", file=sys.stderr)
            return 1
        image = Image.open(raw).convert("RGB").quantize(colors=64)
        image.save(PNG, optimize=True)
    print(f"wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
