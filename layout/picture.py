# Picture of one cell of the drawn MDAC, in layer colours
import sys

import pya

# layer: colour, stipple (0 solid, 1 hollow, higher numbers sparser hatches)
LAYERS = [
    ((31, 0), 0xb8cce4, 1), ((1, 0), 0x3cb043, 0), ((5, 0), 0xd03030, 0), ((8, 0), 0x2f5fd0, 5),
    ((10, 0), 0xa050d0, 5), ((30, 0), 0xd0a020, 5), ((50, 0), 0x7fd0d0, 9), ((67, 0), 0xd060a0, 9),
    ((36, 0), 0x505050, 1), ((126, 0), 0xe08030, 9),
]


def main(gds, cell_name, png, width=700):
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    for (number, datatype), colour, stipple in LAYERS:
        props = pya.LayerPropertiesNode()
        props.source = "%d/%d@1" % (number, datatype)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    cell = view.active_cellview().layout().cell(cell_name)
    view.select_cell(cell.cell_index(), 0)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    bbox = cell.dbbox()
    view.save_image(png, width, int(width * bbox.height() / bbox.width()))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3], *[int(v) for v in sys.argv[4:]])
