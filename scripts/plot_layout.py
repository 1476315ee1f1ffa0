#!/usr/bin/env python3
# ============================================================================
# plot_layout.py         Picture of a drawn block for the datasheet
# ============================================================================

import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=520)
    parser.add_argument("--height", type=int, default=1340)
    arguments = parser.parse_args()

    # Texts hidden, every level of the hierarchy shown
    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(LAYERS))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(arguments.png), arguments.width, arguments.height)


if __name__ == "__main__":
    main()
