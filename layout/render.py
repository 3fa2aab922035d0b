"""PNG of a drawn cell, for the documents: python3 layout/render.py CELL.gds OUT.png."""
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width()) if box.width() else width
    view.save_image(png, width, max(height, 200))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py CELL.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
