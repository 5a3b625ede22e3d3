import sys

from .ota import main

sys.exit(main())
