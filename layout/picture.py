# Picture of a cell of the drawn MDAC, layer colours only
import sys

import pya

COLOURS = {
    (31, 0): 0x9fb8d8, (1, 0): 0x3cb043, (5, 0): 0xd03030, (8, 0): 0x2f5fd0,
    (10, 0): 0xa050d0, (30, 0): 0xd0a020, (50, 0): 0x20b0b0, (67, 0): 0xd060a0,
    (36, 0): 0x606060, (126, 0): 0xe08030,
}


def main(gds, cell_name, png, width=1200, height=900):
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    for (number, datatype), colour in COLOURS.items():
        props = pya.LayerPropertiesNode()
        props.source = "%d/%d@1" % (number, datatype)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if number not in (31, 36) else 1
        view.insert_layer(view.end_layers(), props)
    view.select_cell(view.active_cellview().layout().cell(cell_name).cell_index(), 0)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:4], *[int(v) for v in sys.argv[4:]])
