"""Plots a drawn block from build/gds/NAME.gds into doc/layout/NAME.png, with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def plot(name, width=800):
    view = lay.LayoutView()
    view.load_layout(str(ROOT / "build/gds" / f"{name}.gds"))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    out = ROOT / "doc/layout" / f"{name}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, min(height, 2 * width))
    return out


if __name__ == "__main__":
    for name in sys.argv[1:]:
        print(plot(name))
