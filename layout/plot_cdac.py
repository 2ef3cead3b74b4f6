# Picture of the split capacitor array layout

import sys

import klayout.lay as lay

# colour and KLayout stipple of each layer shown, front first; stipple 1 is hollow
STYLE = {
    (126, 0): ("#e08a1e", 5),   # TopMetal1 top plates
    (125, 0): ("#7a3c00", 0),   # TopVia1
    (36, 0): ("#9a9a9a", 1),    # MIM
    (67, 0): ("#c8c8c8", 1),    # Metal5 bottom plates
    (50, 0): ("#2e9e3a", 0),    # Metal4 bottom-plate lines
    (30, 0): ("#d0312d", 0),    # Metal3
    (10, 0): ("#3a6fd8", 0),    # Metal2
    (8, 0): ("#404040", 0),     # Metal1
    (5, 0): ("#b02080", 0),     # GatPoly
    (1, 0): ("#30b0a0", 0),     # Activ
    (31, 0): ("#7070ff", 1),    # NWell
}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cdac.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/cdac_layout.png"
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

    # load the layout, flat and without texts
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()

    # add the layers shown, the top plates in front
    for (number, datatype), (colour, stipple) in STYLE.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = stipple
        node.width = 1
        view.insert_layer(view.end_layers(), node)

    # write it at the width asked, keeping the layout's proportions
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width()) + 20
    view.save_image(png, width, height)
    print(f"plot_cdac: wrote {png}, {width} x {height} pixels")


if __name__ == "__main__":
    main()
