#!/usr/bin/env python3
"""Layout picture"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "erramp.gds"
png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "erramp_layout.png"
if not gds.is_file():
    sys.exit(f"layout_png: no layout at {gds}")

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(str(gds), True)
view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# Save a small picture
png.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(png), 700, 1100, 0, 0, 0, db.DBox(), False)
print(f"layout_png: wrote {png} ({png.stat().st_size // 1024} kB)")
