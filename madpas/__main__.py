import sys

from madpas.cli import main

sys.exit(main())
