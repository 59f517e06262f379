import sys

from cowgm.cli import main

sys.exit(main())
