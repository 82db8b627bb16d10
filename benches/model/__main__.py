import os
import sys

from .parameters import main

main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
