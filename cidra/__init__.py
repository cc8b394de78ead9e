"""CIDRA: SSPD read multiplexers and the row cells they need, for IHP SG13G2."""
import os


def cores() -> int:
    """The cores this process may run on: its affinity mask, as `nproc` counts them
    (os.cpu_count() counts the machine's, which oversubscribes a pinned or limited job)."""
    return len(os.sched_getaffinity(0))
