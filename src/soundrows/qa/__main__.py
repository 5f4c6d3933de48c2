"""sound-rows qa as a module"""

import sys

from .run import main

sys.exit(main())
