import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [((31, 0), "#a0d0a0"), ((1, 0), "#40a040"), ((5, 0), "#d04040"), ((8, 0), "#4060d0"), ((10, 0), "#40a0d0"),
          ((30, 0), "#c080e0"), ((50, 0), "#e0a040"), ((67, 0), "#a08060"), ((36, 0), "#806080"), ((126, 0), "#e0e0a0")]


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}"
        properties.fill_color = properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
