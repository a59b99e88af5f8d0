# ---------------------------------------------------------------------------
# plot_layout.py  picture of the drawn core for the datasheet
# ---------------------------------------------------------------------------

import sys

import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 1200, 300)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    main(*sys.argv[1:])
