# Renders drawn blocks from their GDS with the kit's layer colours, one PNG each
import sys
import os
import klayout.db as db
import klayout.lay as lay

WIDTH = 640


def render(gds, png, layer_properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise SystemExit(f"{gds}: empty top cell")
    height = max(120, int(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um")


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: layout_png.py OUTPUT_DIR CELL.gds ...")
    output = sys.argv[1]
    layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                    "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(layer_properties):
        raise SystemExit(f"missing {layer_properties}")
    for gds in sys.argv[2:]:
        if not os.path.isfile(gds):
            raise SystemExit(f"missing {gds}")
        cell = os.path.splitext(os.path.basename(gds))[0]
        render(gds, os.path.join(output, f"layout_{cell}.png"), layer_properties)


main()
