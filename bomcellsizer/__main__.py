import sys

from bomcellsizer.cli import main

sys.exit(main())
