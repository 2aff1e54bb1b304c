import argparse
import os

import klayout.db
import klayout.lay


def main():
    parser = argparse.ArgumentParser(description="Render a GDS layout to a PNG picture.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="top cell (default: the layout's top cell)")
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    parser.add_argument("--layers", help="KLayout layer properties (default: the kit's, when PDK_ROOT is set)")
    args = parser.parse_args()

    layers = args.layers
    if layers is None and "PDK_ROOT" in os.environ:
        kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
        if os.path.exists(kit):
            layers = kit

    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("no-stipple", "true")  # solid fills keep the file small
    index = view.load_layout(args.gds, True)
    if layers:
        view.load_layer_props(layers)
    if args.cell:
        view.cellview(index).set_cell_name(args.cell)
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(index).cell.dbbox()
    height = max(1, round(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image_with_options(args.png, args.width, height, 1, 3, 0, klayout.db.DBox(), False)


if __name__ == "__main__":
    main()
