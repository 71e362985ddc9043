# ----------------------------------------------------------------------
# __main__.py  Entry point of python -m dapsize
# ----------------------------------------------------------------------

import sys

from .cli import main

sys.exit(main())
