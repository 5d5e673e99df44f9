# ----------------------------------------------------------------------------
# usage.py : CPU time of a bench and its simulator runs
# ----------------------------------------------------------------------------

import resource


def bench_cpu_seconds():
    """User and system time of this process and every child it waited for."""
    return sum(use.ru_utime + use.ru_stime
               for use in (resource.getrusage(resource.RUSAGE_SELF),
                           resource.getrusage(resource.RUSAGE_CHILDREN)))
