"""Successive-approximation search over the detector trim codes."""


def search(compare, channels, width=4):
    """Codes for `channels` detectors after `width` decisions, most significant bit first.

    Each step sets the next lower bit of every channel and calls compare with the trial
    codes, one per channel. compare returns one truth value per channel, true where the
    detector reads high: its tap is above its trigger, so the trigger may go higher and the
    bit stays set. The calibration logic takes the same steps.
    """
    if channels < 1 or width < 1:
        raise ValueError(f"need at least one channel and one bit, got {channels} and {width}")
    codes = [0] * channels
    for bit in reversed(range(width)):
        trial = tuple(code | (1 << bit) for code in codes)
        keep = tuple(compare(trial))
        if len(keep) != channels:
            raise ValueError(f"compare returned {len(keep)} decisions for {channels} channels")
        codes = [new if kept else old for new, old, kept in zip(trial, codes, keep)]
    return tuple(codes)
