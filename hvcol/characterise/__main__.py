"""Characteriser command line."""
import sys

from .library import main

sys.exit(main(sys.argv[1:]))
