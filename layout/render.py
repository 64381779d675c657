# Gavot core layout picture
"""Generates doc/figures/gavot_core_layout.png from build/layout/gavot_core.gds."""
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "gavot_core.gds"
PNG = ROOT / "doc" / "figures" / "gavot_core_layout.png"
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# layers shown, bottom up
SHOWN = ["64/18", "64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "89/44", "71/20"]


def main():
    if not GDS.exists():
        raise SystemExit(f"render: {GDS.relative_to(ROOT)} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))

    # hide everything but the drawing layers
    for node in view.each_layer():
        source = node.source.split("@")[0]
        node.visible = source in SHOWN
    view.max_hier()
    view.zoom_fit()

    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 900, 1200)
    print(f"render: wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    sys.exit(main())
