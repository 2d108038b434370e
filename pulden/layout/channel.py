from dataclasses import dataclass

from pulden.layout.placement import VIA_PAD

TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
STUB_WIDTH = 0.26
CLEARANCE = 0.6  # between two nets' tracks on one row, end to end
MIN_TRACK_LENGTH = 0.6  # keeps a one-pin track above the Metal2 minimum area (M2.d)


@dataclass(frozen=True)
class Pin:
    net: str
    x: float
    y: float
    side: str  # layer of the stub that reaches the track: Metal1 or Metal3


def assign_tracks(pins, extend=None):
    """Left-edge track assignment: returns {net: (track index, x1, x2)}."""
    extend = extend or {}
    spans = {}
    for pin in pins:
        low, high = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(low, pin.x), max(high, pin.x))
    for net, (low, high) in extend.items():
        old_low, old_high = spans.get(net, (low, high))
        spans[net] = (min(low, old_low), max(high, old_high))

    tracks = []
    result = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        low -= VIA_PAD["Metal2"][0] / 2
        high += VIA_PAD["Metal2"][0] / 2
        if high - low < MIN_TRACK_LENGTH:
            middle = (low + high) / 2
            low, high = middle - MIN_TRACK_LENGTH / 2, middle + MIN_TRACK_LENGTH / 2
        for index, right_end in enumerate(tracks):
            if low >= right_end + CLEARANCE:
                tracks[index] = high
                break
        else:
            index = len(tracks)
            tracks.append(high)
        result[net] = (index, low, high)
    return result


def route(placement, pins, start_y, extend=None, direction=-1):
    """Draws a channel of Metal2 tracks from start_y, downwards (direction -1) or upwards (+1).

    Returns {net: (track y, x1, x2)} and the channel's far edge.
    """
    assigned = assign_tracks(pins, extend)
    drawn = {}
    for net, (index, low, high) in assigned.items():
        y = start_y + direction * (TRACK_WIDTH / 2 + index * TRACK_PITCH)
        placement.rect("Metal2", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        drawn[net] = (y, low, high)

    half = STUB_WIDTH / 2
    for pin in pins:
        y = drawn[pin.net][0]
        if pin.side == "Metal1":
            end = y + (VIA_PAD["Metal1"][1] / 2 if pin.y < y else -VIA_PAD["Metal1"][1] / 2)
            placement.rect("Metal1", pin.x - half, pin.y, pin.x + half, end)
            placement.via("Metal1", "Metal2", pin.x, y)
        elif pin.side == "Metal3":
            end = y + (VIA_PAD["Metal3"][1] / 2 if pin.y < y else -VIA_PAD["Metal3"][1] / 2)
            placement.via("Metal1", "Metal3", pin.x, pin.y)
            placement.rect("Metal2", pin.x - 0.15, pin.y - 0.25, pin.x + 0.15, pin.y + 0.25)
            placement.rect("Metal3", pin.x - half, pin.y, pin.x + half, end)
            placement.via("Metal2", "Metal3", pin.x, y)
        else:
            raise ValueError(f"pin of {pin.net} on {pin.side!r}, not Metal1 or Metal3")

    return drawn, start_y + direction * depth(pins, extend)


def depth(pins, extend=None):
    tracks = max((index for index, _, _ in assign_tracks(pins, extend).values()), default=0) + 1
    return tracks * TRACK_PITCH - (TRACK_PITCH - TRACK_WIDTH)
