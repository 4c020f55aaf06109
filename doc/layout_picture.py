import sys

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 800


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_picture.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
