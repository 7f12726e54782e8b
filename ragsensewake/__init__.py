"""ragsensewake sense-amplifier tools"""

import sys

# The kit's spinit settings, which ngspice must read before the netlist, one command a line
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class Error(Exception):
    """An input or a simulation that no figure can be taken from."""


def command(main, name):
    """Run a command-line entry and turn a failure into a one-line reason and exit status 1."""
    try:
        return main()
    except (Error, OSError) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
