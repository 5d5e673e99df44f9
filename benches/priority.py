# ----------------------------------------------------------------------------
# priority.py : CPU priority of the benches beside the tt loop
# ----------------------------------------------------------------------------

import os

# CI starts every bench together, and the whole transistor loop at tt is the
# longest run of them all, so every other bench (and its ngspice runs, which
# inherit the priority) leaves the CPU to it
YIELD_NICE = 19


def yield_cpu():
    os.nice(YIELD_NICE)
