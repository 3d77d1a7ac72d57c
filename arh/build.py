"""Write the GDS of every cell: python3 -m arh.build OUTDIR [CELL ...]"""

import sys
from pathlib import Path

from arh import cells


def main(argv):
    if not argv:
        print("usage: python3 -m arh.build OUTDIR [CELL ...]", file=sys.stderr)
        return 2
    out = Path(argv[0])
    for name in argv[1:] or cells.NAMES:
        path = cells.draw(name).write(out / f"{name}.gds")
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
