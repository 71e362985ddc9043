"""python -m dapsize.layout CELL: draw build/gds/CELL.gds from cells/CELL/sizing.json."""

import sys

from . import main

sys.exit(main())
