import sys

from embers.cli import main

sys.exit(main())
