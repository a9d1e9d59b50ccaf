from .geometry import Box, rule, snap, via1

SEARCH_STEP = 0.04  # um, when sliding a line or a block along a channel


# LINES AND BUSES

def line_width():
    return snap(rule("via.size") + 2 * rule("met2.enclose_via"))


def line_end():
    return snap(rule("via.size") / 2 + rule("met2.enclose_via_end"))


def bus_height():
    return snap(rule("via.size") + 2 * rule("met1.enclose_via"))


def supply_width():
    return snap(rule("via2.size") + 2 * rule("met3.enclose_via2"))


def vertical(block, x, y0, y1):
    half = line_width() / 2
    return block.rect("met2", Box(x - half, min(y0, y1) - line_end(), x + half, max(y0, y1) + line_end()))


# CHANNEL

class Channel:
    """Met2 drawn so far, to find room for more."""

    def __init__(self):
        self.taken = []

    @staticmethod
    def reach(x, y0, y1, pad=False):
        """The met2 of a line from y0 to y1, or with pad, of a stack's landing pad."""
        half = line_width() / 2
        if pad:
            half = snap(max(half, rule("via2.size") / 2 + rule("met2.enclose_via2_end")))
        end = max(line_end(), half) if pad else line_end()
        return Box(x - half, min(y0, y1) - end, x + half, max(y0, y1) + end)

    def add(self, x, y0, y1, pad=False):
        self.taken.append(self.reach(x, y0, y1, pad))

    def free(self, x, y0, y1, pad=False):
        mine = self.reach(x, y0, y1, pad).grow(rule("met2.space") - 1e-6)
        return not any(mine.overlaps(other) for other in self.taken)

    def slide(self, x, stop, y0, y1, pad=False):
        """The first x from x to stop where a line or pad fits, or None."""
        while x <= stop:
            if self.free(x, y0, y1, pad):
                return snap(x)
            x = snap(x + SEARCH_STEP)
        return None


def drop(top, channel, x, y, bus):
    """A met2 line from y down to a channel bus, with its via there."""
    vertical(top, x, y, bus)
    via1(top, x, bus)
    channel.add(x, y, bus)
