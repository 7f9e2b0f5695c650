"""Layout picture of the sampler bank."""

import os
import sys

import klayout.lay as lay

GDS = "build/layout/sampler_bank.gds"
PNG = "doc/sampler_bank_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    if not os.path.exists(GDS):
        sys.exit(f"error: {GDS} is missing, run make layout first")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # Write a small picture with the layout's own aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = 800
    width = max(200, round(height * box.width() / box.height()))
    print(f"writing {PNG}, {box.width():.0f} x {box.height():.0f} um")
    view.save_image(PNG, width, height)
    print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    main()
