# ======================================================================================================================
# finish_gds.py  Kit layers Magic omits, and the layout plot
# ======================================================================================================================
import argparse

import klayout.db as db
import klayout.lay as lay

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
EXTBLOCK_ENCLOSURE = 0.18  # Rppd.d

PLOT_LAYERS = [
    # layer, colour, stipple
    ((31, 0), 0x40A040, 2),
    ((1, 0), 0x30C030, 0),
    ((5, 0), 0xD03030, 0),
    ((128, 0), 0xF0A020, 0),
    ((8, 0), 0x3060F0, 2),
    ((10, 0), 0xC040C0, 3),
    ((30, 0), 0x20B0B0, 3),
    ((50, 0), 0xB0B020, 4),
    ((67, 0), 0x906030, 5),
    ((36, 0), 0x808080, 6),
    ((126, 0), 0xE07020, 8),
]


def add_extblock(layout):
    """Cover every poly resistor cell's poly with EXTBlock, as the kit's own PCell does."""
    count = 0
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(EXTBLOCK_ENCLOSURE / layout.dbu))
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        poly = db.Region(cell.shapes(gatpoly)) + db.Region(cell.shapes(polyres))
        cover = db.Region(poly.bbox()).sized(grow)
        cell.shapes(extblock).insert(cover)
        count += 1
    return count


def plot(path, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(path, True)
    view.clear_layers()
    for (layer, datatype), colour, stipple in PLOT_LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--plot", help="write a PNG of the layout here")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if args.plot:
        plot(args.gds, args.plot, args.width)
        return

    layout = db.Layout()
    layout.read(args.gds)
    count = add_extblock(layout)
    layout.write(args.gds)
    print(f"EXTBlock added to {count} resistor cells")


if __name__ == "__main__":
    main()
