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
    cell = view.cellview(0).layout().top_cell().dbbox()
    height = max(int(width * cell.height() / cell.width()), 120) if cell.width() else width
    view.resize(width, height)
    view.zoom_box(cell.enlarged(cell.width() * 0.01, cell.height() * 0.01))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py CELL.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
