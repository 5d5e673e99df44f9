# ----------------------------------------------------------------------------
# priority.py : CPU priority of the benches beside the tt loop
# ----------------------------------------------------------------------------

import os

# CI starts the benches together, and the whole transistor loop at tt is the
# longest run of them all, so every other bench (and its ngspice runs, which
# inherit the priority) leaves the CPU to it. The loops at ss and ff are the
# next longest serial runs, so they stand between the two.
YIELD_NICE = 19
LOOP_NICE = 10


def yield_cpu(nice=YIELD_NICE):
    """Sets this process's niceness to at least nice. A bench's own child
    bench inherits it, so the value is absolute and never raised back."""
    if os.getpriority(os.PRIO_PROCESS, 0) < nice:
        os.setpriority(os.PRIO_PROCESS, 0, nice)
