# Layout picture for the documents
#
# Usage: $PYTHON_EXE layout/render.py build/layout/cartune.gds doc/cartune.png
import os
import sys

import klayout.lay as lay


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: render.py LAYOUT.gds PICTURE.png")
    source, picture = arguments
    if not os.path.isfile(source):
        sys.exit(f"render: no layout at {source}")
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"render: no layer properties at {layers}")

    # load the layout with the kit's colours, every level shown
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # write a small picture for the documents, 1000 pixels wide
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, round(1000 * box.height() / box.width()) + 40)
    view.save_image(picture, 1000, height)
    print(f"render: wrote {picture}")


if __name__ == "__main__":
    main(sys.argv[1:])
