"""Layout picture of the oscillator core

Run with the Python that has the klayout module:

    $PYTHON_EXE doc/layout_plot.py build/layout/vco_core.gds doc/layout_vco_core.png
"""
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_plot.py GDS PNG")
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        sys.exit(f"no layout {gds}; run make layout first")

    # draw every level of the hierarchy, fitted to the picture
    print(f"layout picture: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 700)
    if not png.is_file() or png.stat().st_size == 0:
        sys.exit(f"no picture written to {png}")
    print(f"layout picture: wrote {png}")


if __name__ == "__main__":
    main()
