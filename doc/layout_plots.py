"""Small PNG pictures of the drawn cells, from the GDS that the Makefile builds."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["noise_amp_core", "noise_amp_network", "noise_mirror"]
LAYERS = {
    (64, 20): "#c8b4e6", (65, 20): "#6ecf6e", (66, 20): "#e05050", (67, 20): "#8080ff",
    (68, 20): "#4040c0", (69, 20): "#b0b0ff", (70, 20): "#40a0a0", (71, 20): "#a0a040",
    (75, 20): "#e0a040", (89, 44): "#f0d080",
}


def picture(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    for (layer, datatype), color in LAYERS.items():
        info = layout.find_layer(db.LayerInfo(layer, datatype))
        if info is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = int(color[1:], 16)
        node.frame_color = int(color[1:], 16)
        node.dither_pattern = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main(gds_folder, out_folder):
    for cell in CELLS:
        gds = Path(gds_folder) / f"{cell}.gds"
        if not gds.exists():
            print(f"layout_plots: {gds} is missing; run make gds first", file=sys.stderr)
            return 1
        picture(gds, Path(out_folder) / f"layout_{cell}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main("build/gds", "doc"))
