# ============================================================================
# bench_jobs.py   ngspice processes a bench runs side by side
# ============================================================================

import os
import threading
from contextlib import contextmanager

OWN_SETTING = "TUMVANE_JOBS"
SIGNOFF_SHARE = "OMP_NUM_THREADS"

_slots = None
_slots_lock = threading.Lock()


class JobsError(Exception):
    pass


def setting(name):
    text = os.environ[name].strip()
    if not text.isdigit() or int(text) < 1:
        raise JobsError(f"{name} is '{os.environ[name]}', not a whole number of processes of 1 or more")
    return int(text)


def count_and_source():
    """The process count and where it came from.

    signoff counts a command bench as one core and passes that share as OMP_NUM_THREADS, so
    a bench under signoff must not start more. A make target that runs its bench through
    signoff sets TUMVANE_JOBS to keep its decks side by side. Outside signoff the count is
    the cores this process may run on.
    """
    cores = len(os.sched_getaffinity(0))
    if OWN_SETTING in os.environ:
        return min(setting(OWN_SETTING), cores), OWN_SETTING
    if "SIGNOFF_DIR" in os.environ:
        if SIGNOFF_SHARE not in os.environ:
            raise JobsError(f"running under signoff, but {SIGNOFF_SHARE} is not set")
        return min(setting(SIGNOFF_SHARE), cores), f"{SIGNOFF_SHARE} from signoff"
    return cores, "cores of this process"


def count():
    return count_and_source()[0]


def describe():
    jobs, source = count_and_source()
    return f"{jobs} ngspice process{'' if jobs == 1 else 'es'} side by side ({source})"


# ----------------------------------------------------------------------------
# Process slots
# ----------------------------------------------------------------------------

# Thread pools nest (the loop bench's preset runs beside its dtc run), so every
# ngspice start also takes a slot, and the count holds whatever the pools ask.
@contextmanager
def slot():
    global _slots
    with _slots_lock:
        if _slots is None:
            _slots = threading.BoundedSemaphore(count())
    with _slots:
        yield
