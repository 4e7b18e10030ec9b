#!/usr/bin/env python3
"""Draws doc/layout_CELL.png from each cell's GDS under build/gds (run make layout first)."""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout.draw import CELLS  # noqa: E402

SIZE = 640  # pixels a side


def main(argv=None):
    cells = (argv if argv is not None else sys.argv[1:]) or CELLS
    for cell in cells:
        gds = ROOT / "build" / "gds" / f"{cell}.gds"
        if not gds.is_file():
            print(f"layout_png: {gds} is missing; run make layout", file=sys.stderr)
            return 1
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.load_layout(str(gds), True)
        view.max_hier()
        view.zoom_fit()
        out = ROOT / "doc" / f"layout_{cell}.png"
        view.save_image(str(out), SIZE, SIZE)
        print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
