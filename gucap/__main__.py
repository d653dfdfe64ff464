# ======================================================================
# __main__.py  entry point for python -m gucap
# ======================================================================

import sys

from gucap.cli import main

sys.exit(main())
