import sys

from motcap.cli import main

sys.exit(main())
