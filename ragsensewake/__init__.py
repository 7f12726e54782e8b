"""ragsensewake sense-amplifier tools"""

import sys


class Error(Exception):
    """An input or a simulation that no figure can be taken from."""


def command(main, name):
    """Run a command-line entry and turn a failure into a one-line reason and exit status 1."""
    try:
        return main()
    except (Error, OSError) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
