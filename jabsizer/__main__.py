import sys

from jabsizer.cli import main

sys.exit(main())
