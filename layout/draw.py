#!/usr/bin/env python3
import argparse
import importlib
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CELLS = ["fc_comparator", "fc_switches", "fc_caps", "fc_trim", "fc_cbias", "fc_iref", "fc_ota", "fc_ladder", "fc_latch", "fc_outbuf"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/draw.py")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        if name not in CELLS:
            parser.error(f"no layout for {name}")
        layout = db.Layout()
        layout.dbu = 0.001
        importlib.import_module(f"layout.{name}").draw(layout)
        layout.write(str(out / f"{name}.gds"))
        print(f"wrote {out / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
