# ============================================================================
# __main__.py               characteriser command line
# ============================================================================

import sys

from .run import main
from .spice import CharError

try:
    main(sys.argv)
except CharError as error:
    sys.exit(f"char: {error}")
