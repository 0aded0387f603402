# ============================================================================
# plot_layout.py         Picture of the drawn core for the README
# ============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "suivet_core.gds")
PNG = os.path.join(ROOT, "doc", "layout.png")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                      "klayout", "tech", "sky130A.lyp")
SIZE = 640

# Drawing layers only; implants, markers and cuts crowd a small picture.
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()

    for layer in view.each_layer():
        shown = (layer.source_layer, layer.source_datatype) in SHOWN
        layer.visible = shown
        if shown:
            layer.dither_pattern = 1 if layer.source_layer >= 69 else 0
            layer.transparent = True

    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = round(SIZE * box.height() / box.width())
    view.save_image(PNG, SIZE, height)
    print(f"wrote {os.path.relpath(PNG, ROOT)}, {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    main()
