import sys

from gauge.cli import main

sys.exit(main())
