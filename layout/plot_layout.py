# ------------------------------------------------------------------
# plot_layout.py -- PNG of a built GDS for the datasheet
# ------------------------------------------------------------------
# Run with the klayout module's interpreter:
#   $PYTHON_EXE layout/plot_layout.py build/gds/afe_core.gds doc/img/layout.png

import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 layer, datatype, colour
LAYERS = [
    ((64, 18), "#d0d0ff"),    # deep n-well
    ((64, 20), "#b0e0b0"),    # n-well
    ((65, 20), "#40a040"),    # diffusion
    ((66, 20), "#d04040"),    # poly
    ((68, 20), "#4060d0"),    # metal 1
    ((69, 20), "#c060c0"),    # metal 2
    ((70, 20), "#30b0b0"),    # metal 3
    ((71, 20), "#a08040"),    # metal 4
    ((89, 44), "#e0b040"),    # MiM top plate
]


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(int(width * box.height() / max(box.width(), 1e-9)), 1)
    view.resize(width, height)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
