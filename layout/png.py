# Layout picture

import os
import sys

import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (75, 20)}


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vco.gds"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/vco_layout.png"
    colours = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # Load the layout with the kit's colours
    print(f"reading {source}")
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(colours)
    view.max_hier()

    # Keep wells, diffusion, poly, the metals and the MIM layer
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    print(f"writing {target}")
    view.save_image(target, 1000, 800)
    size = os.path.getsize(target)
    print(f"{target} has {size // 1024} kB")
    if size > 200 * 1024:
        sys.exit(f"{target} is larger than 200 kB")


if __name__ == "__main__":
    main()
