# =============================================================================
# proccpu.py                     CPU seconds a running deck has used
# =============================================================================
#
# The benches' deck limits are CPU minutes, not wall time: a loaded machine
# stretches a deck's wall time, not its CPU (doc/failures/ci-deck-wall-limits.md).

import os


def process_cpu(pid):
    """CPU seconds a running process has used so far (its /proc stat: user
    and system clock ticks); 0 once it has gone."""
    try:
        with open(f"/proc/{pid}/stat") as stat:
            fields = stat.read().rsplit(")", 1)[1].split()
    except (OSError, IndexError):
        return 0.0
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
