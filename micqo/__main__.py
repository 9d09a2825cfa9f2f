import sys

from micqo.cli import main

sys.exit(main())
