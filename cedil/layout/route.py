"""Channel routing in x: one met3 track for each net in each channel, packed into levels.

Transistor pins reach their net's track on a met2 column, and the capacitors and resistors
above the pfet row reach the pfet channel on met4. The nfet channel is entered only from
below and the pfet channel only from above, so the columns of the two rows never meet.
A net in both channels gets a met4 bridge between its two tracks, and every met4 vertical
has an x of its own. The ring nets take the levels nearest their rows, in an order that
keeps each one away from its antiphase twin.
"""

from dataclasses import dataclass, field

from cedil.layout import rules
from cedil.layout.netlist import LayoutError

CHANNELS = ("N", "P")


@dataclass
class RoutePlan:
    spans: dict = field(default_factory=lambda: {channel: {} for channel in CHANNELS})
    levels: dict = field(default_factory=lambda: {channel: {} for channel in CHANNELS})
    bridges: dict = field(default_factory=dict)   # net: x of the met4 between its two tracks
    verticals: list = field(default_factory=list)  # x of every met4 vertical
    flexible: list = field(default_factory=list)   # (net, x) chosen for the flexible verticals

    def level_count(self, channel: str) -> int:
        return 1 + max(self.levels[channel].values(), default=-1)


def free_column(preferred: int, taken: list, clearance: int = rules.BRIDGE_PITCH) -> int:
    """Nearest x to preferred that keeps clearance from every x in taken."""
    step = 100
    preferred = rules.on_grid(preferred)
    for distance in range(0, 400 * rules.BRIDGE_PITCH, step):
        for x in (preferred - distance, preferred + distance):
            if all(abs(x - other) >= clearance for other in taken):
                return x
    raise LayoutError(f"routing: no free met4 column near x = {preferred / 1000} um")


def pack(spans: dict, first: tuple = ()) -> dict:
    """Packing of the track spans into levels, lowest level first: the nets in first take
    a level each, in their order, and the rest go, leftmost first, onto the lowest level
    where they keep a track gap from every span already there."""
    levels = {net: index for index, net in enumerate(net for net in first if net in spans)}
    taken = [[spans[net]] for net in levels]
    rest = sorted((net for net in spans if net not in levels), key=lambda net: (spans[net][0], net))
    for net in rest:
        left, right = spans[net]
        for index, others in enumerate(taken):
            if all(left >= end + rules.TRACK_GAP or right + rules.TRACK_GAP <= start for start, end in others):
                levels[net] = index
                others.append(spans[net])
                break
        else:
            levels[net] = len(taken)
            taken.append([spans[net]])
    return levels


def flipped(levels: dict) -> dict:
    top = max(levels.values(), default=0)
    return {net: top - level for net, level in levels.items()}


def span(xs: list) -> tuple:
    left, right = min(xs) - rules.TRACK_OVERHANG, max(xs) + rules.TRACK_OVERHANG
    if right - left < rules.TRACK_MIN_LENGTH:
        middle = rules.on_grid((left + right) // 2)
        left, right = middle - rules.TRACK_MIN_LENGTH // 2, middle + rules.TRACK_MIN_LENGTH // 2
    return left, right


def bridge_site(low: list, high: list) -> int:
    """Middle of the x range that both tracks cover anyway, or of the gap between them."""
    left, right = max(min(low), min(high)), min(max(low), max(high))
    return (left + right) // 2


def plan(columns: dict, bridges_down: list, fixed: list, flexible: list, first: tuple = ()) -> RoutePlan:
    """columns: channel -> net -> x of its met2 columns. bridges_down: (net, x) of met4
    verticals from above onto the pfet channel, at x already free. fixed: x of those
    verticals. flexible: (net, low, high) of verticals from above whose x is chosen here,
    anywhere between low and high. first: nets whose tracks lie nearest their rows, in
    that order, with their bridges kept further apart."""
    result = RoutePlan()
    result.verticals = list(fixed)
    attachments = {channel: {net: list(xs) for net, xs in columns[channel].items()} for channel in CHANNELS}

    for net, x in bridges_down:
        attachments["P"].setdefault(net, []).append(x)
    for net, low, high in flexible:
        x = free_column((low + high) // 2, result.verticals)
        if not low <= x <= high:
            raise LayoutError(f"routing: no free met4 column for {net} between {low / 1000} and {high / 1000} um")
        result.verticals.append(x)
        attachments["P"].setdefault(net, []).append(x)
        result.flexible.append((net, x))

    both = set(attachments["N"]) & set(attachments["P"])
    for net in [net for net in first if net in both] + sorted(both - set(first)):
        clearance = rules.RING_BRIDGE_PITCH if net in first else rules.BRIDGE_PITCH
        x = free_column(bridge_site(attachments["N"][net], attachments["P"][net]), result.verticals, clearance)
        result.verticals.append(x)
        result.bridges[net] = x
        attachments["N"][net].append(x)
        attachments["P"][net].append(x)

    for channel in CHANNELS:
        result.spans[channel] = {net: span(xs) for net, xs in attachments[channel].items()}
        result.levels[channel] = pack(result.spans[channel], first)

    # the pfet channel is entered from above, so its first nets go to the top
    result.levels["P"] = flipped(result.levels["P"])
    return result
