"""Entry point of python -m cacwin"""

import sys

from cacwin.cli import main

sys.exit(main())
