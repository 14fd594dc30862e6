import sys

from fern.cli import main

sys.exit(main())
