"""Supply power and current."""

from .waveform import average


def supply_power(time, voltage, current, start, stop):
    """Average power that a supply delivers over [start, stop].

    current is the simulator's branch current of the supply's source, which is negative
    while the source delivers power.
    """
    return -average(time, voltage * current, start, stop)


def supply_current(time, current, start, stop):
    """Average current that a supply delivers over [start, stop], positive when delivered."""
    return -average(time, current, start, stop)
