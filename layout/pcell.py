#!/usr/bin/env python3
"""Write one device of the kit's KLayout PCell library to GDS.

usage: $PYTHON_EXE layout/pcell.py OUT.gds CELLNAME PCELL key=value ...
"""

import os
import sys
from pathlib import Path


def kit_library():
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    for folder in (kit, kit / "pycell4klayout-api" / "source" / "python"):
        if not folder.is_dir():
            sys.exit(f"pcell.py: the kit's PCell folder {folder} is missing")
        sys.path.insert(0, str(folder))
    import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev
    import klayout.db as db
    return db


def main(argv):
    if len(argv) < 4:
        sys.exit(__doc__.strip())
    out, name, pcell = Path(argv[1]), argv[2], argv[3]
    params = {}
    for item in argv[4:]:
        key, sep, value = item.partition("=")
        if not sep:
            sys.exit(f"pcell.py: parameter '{item}' is not key=value")
        params[key] = value

    db = kit_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        sys.exit(f"pcell.py: the kit has no PCell {pcell} in SG13_dev")
    if device.bbox().empty():
        sys.exit(f"pcell.py: PCell {pcell} with {params} drew nothing")

    # one flat top cell under our own name, so that gdstk reads it without PCell proxies
    top = layout.create_cell(name)
    top.copy_tree(device)
    top.flatten(True)
    keep = top.cell_index()
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() != keep]:
        if layout.is_valid_cell_index(index):
            layout.delete_cell(index)

    # written beside, then moved, so a failed run leaves no GDS
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.stem + ".part.gds")
    layout.write(str(partial))
    partial.replace(out)


if __name__ == "__main__":
    main(sys.argv)
