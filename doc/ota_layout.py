"""OTA layout picture.

Writes doc/ota_layout.png from build/ota.gds (make layout first).
Run it with KLayout's Python: $PYTHON_EXE doc/ota_layout.py
"""
import os
import sys

import klayout.lay as lay

GDS = "build/ota.gds"
PNG = "doc/ota_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")

    # load the layout with the kit's colours
    print(f"reading {GDS}")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # write a small picture
    view.save_image(PNG, 900, 840)
    print(f"wrote {PNG} ({os.path.getsize(PNG)} bytes)")


if __name__ == "__main__":
    main()
