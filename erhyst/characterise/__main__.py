# Command line of the characteriser

import sys

from erhyst.characterise.run import main

sys.exit(main())
