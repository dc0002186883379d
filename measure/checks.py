# ---------------------------------------------------------------------------
# checks.py    checks that a channel replays its own input
# ---------------------------------------------------------------------------

from .waves import MeasureError

VREF = 0.65
GAIN_LOW = 0.9
GAIN_HIGH = 1.05

# A constant input gives no gain, so its replayed level is held to where the
# gain band puts it about VREF. The margin takes the channel's offset and
# pedestal and still sets a dead (VREF) or an inverted channel apart at the
# benches' 0.9 and 1.2 V.
LEVEL_MARGIN = 0.05


def gain(channel, value):
    if not GAIN_LOW <= value <= GAIN_HIGH:
        raise MeasureError(f"channel {channel} replays with gain {value:.3f}, outside {GAIN_LOW} to {GAIN_HIGH}")


def level(channel, replayed, source):
    """A constant source replayed within the gain band about VREF, give or take LEVEL_MARGIN."""
    ends = [VREF + factor * (source - VREF) for factor in (GAIN_LOW, GAIN_HIGH)]
    low, high = min(ends) - LEVEL_MARGIN, max(ends) + LEVEL_MARGIN
    if not low <= replayed <= high:
        raise MeasureError(f"channel {channel} replays {replayed:.3f} V for {source:.3f} V in, "
                           f"outside {low:.3f} to {high:.3f} V")
