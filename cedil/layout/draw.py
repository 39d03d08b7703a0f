"""The drawing that the top cell is made of, and the periphery's rows, channels and labels.

The periphery's rows are placed in x first, since the channel heights follow from the
routing in x. Then the rows and channels are stacked in y, and the shapes are drawn.
"""

from dataclasses import dataclass, field

import klayout.db as db

from cedil.layout import floorplan, route, rules
from cedil.layout.netlist import GROUND, SUPPLY, LayoutError


@dataclass
class Drawing:
    shapes: dict = field(default_factory=dict)     # layer: list of (left, bottom, right, top)
    instances: list = field(default_factory=list)  # (cell, rotation, mirror, x, y)
    labels: list = field(default_factory=list)     # (layer, text, x, y)

    def box(self, layer, left, bottom, right, top):
        left, right = sorted((int(left), int(right)))
        bottom, top = sorted((int(bottom), int(top)))
        if any(value % rules.GRID for value in (left, bottom, right, top)):
            raise LayoutError(f"drawing: a box on layer {layer} at {left, bottom, right, top} is off the "
                              f"{rules.GRID} nm grid")
        self.shapes.setdefault(layer, []).append((left, bottom, right, top))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def via1(self, x, y):
        self.centred(rules.VIA1, x, y, rules.VIA1_SIZE, rules.VIA1_SIZE)
        self.centred(rules.MET1, x, y, *rules.VIA1_PAD)
        self.centred(rules.MET2, x, y, *rules.VIA1_PAD)

    def via2(self, x, y):
        self.centred(rules.VIA2, x, y, rules.VIA2_SIZE, rules.VIA2_SIZE)
        self.centred(rules.MET2, x, y, *rules.VIA2_PAD)

    def via3(self, x, y):
        self.centred(rules.VIA3, x, y, rules.VIA3_SIZE, rules.VIA3_SIZE)

    def stack(self, x, y):
        """met1 up to met4 at one point."""
        low, high = rules.STACK_PAD_LOW, rules.STACK_PAD_HIGH
        self.centred(rules.MET1, x, y, low, low)
        self.centred(rules.VIA1, x, y, rules.VIA1_SIZE, rules.VIA1_SIZE)
        self.centred(rules.MET2, x, y, low, low)
        self.centred(rules.VIA2, x, y, rules.VIA2_SIZE, rules.VIA2_SIZE)
        self.centred(rules.MET3, x, y, high, high)
        self.centred(rules.VIA3, x, y, rules.VIA3_SIZE, rules.VIA3_SIZE)
        self.centred(rules.MET4, x, y, high, high)

    def ring(self, left, bottom, right, top, implant, bottom_width=rules.RING_WIDTH):
        """Closed tap ring with its local interconnect and met1, and contacts between them;
        the outline is the outer edge of the tap, and the bottom side may be narrower."""
        width = rules.RING_WIDTH
        long_sides = [(left, bottom, right, bottom + bottom_width), (left, top - width, right, top)]
        short_sides = [(left, bottom, left + width, top), (right - width, bottom, right, top)]
        grow = rules.IMPLANT_OVERLAP
        for side in long_sides + short_sides:
            for layer in (rules.TAP, rules.LI, rules.MET1):
                self.box(layer, *side)
        self.box(implant, left - grow, bottom - grow, right + grow, bottom + bottom_width + grow)
        self.box(implant, left - grow, top - width - grow, right + grow, top + grow)
        self.box(implant, left - grow, bottom - grow, left + width + grow, top + grow)
        self.box(implant, right - width - grow, bottom - grow, right + grow, top + grow)

        pitch, half = rules.CONTACT_PITCH, width // 2
        along = range(left + half, right - half + 1, pitch)
        points = []
        for y in (bottom + bottom_width // 2, top - half):
            points += [(x, y) for x in along]
        for x in (left + half, right - half):
            points += [(x, y) for y in range(bottom + half + pitch, top - half - pitch + 1, pitch)]
        for x, y in points:
            self.centred(rules.LICON, x, y, rules.LICON_SIZE, rules.LICON_SIZE)
            self.centred(rules.MCON, x, y, rules.MCON_SIZE, rules.MCON_SIZE)

        # A pad that would come closer than the spacing to a short side joins it instead.
        reach, space = rules.LI_PAD // 2, rules.LI_SPACE
        inner = max(x + reach for x in along if x - reach < left + width + space)
        outer = min(x - reach for x in along if x + reach > right - width - space)
        for y, side in ((bottom + bottom_width // 2, bottom_width), (top - half, width)):
            self.box(rules.LI, left, y - side // 2, inner, y + side - side // 2)
            self.box(rules.LI, outer, y - side // 2, right, y + side - side // 2)
            for x in along:
                if inner + space <= x - reach and x + reach <= outer - space:
                    self.centred(rules.LI, x, y, rules.LI_PAD, side)


@dataclass
class Pin:
    net: str
    x: int
    y: int
    channel: str


def fet_columns(items: list, channel: str) -> dict:
    """x of the met2 columns of each net in a row, before the row has its y."""
    columns = {}
    for item in items:
        for net, x, _ in item.columns():
            columns.setdefault(net, []).append(x)
    return columns


def draw_fets(drawing: Drawing, items: list, channel: str, rail_y: int) -> list:
    """Straps to the rail, buses, gate jogs and via1 up to met2; returns the pins for the columns."""
    upward = channel == "N"   # the nfet channel lies above its row
    pins = []
    for item in items:
        drawing.instances.append((item.cell.name, *trans_tuple(item)))
        rail = floorplan.rail_of(item.instance.model)
        strips = [item.box(strip) for strip in item.cell.strips]
        gate = item.box(item.cell.gate)

        for index, strip in enumerate(strips):
            if item.strip_net(index) == rail:
                end = strip.bottom + rules.STRAP_OVERLAP if upward else strip.top - rules.STRAP_OVERLAP
                drawing.box(rules.MET1, strip.left, rail_y, strip.right, end)

        if item.instance.dummy:
            left, right = strips[0].left, strips[-1].right
            if upward:
                drawing.box(rules.MET1, left, strips[0].top - rules.DUMMY_STRAP, right, gate.top)
            else:
                drawing.box(rules.MET1, left, gate.bottom, right, strips[0].bottom + rules.DUMMY_STRAP)
            continue

        draw_buses(drawing, item, strips, upward)
        for net, x, index in item.columns():
            if index is not None:
                pins.append(Pin(net, x, near_end(strips[index], upward), channel))
        pins.append(draw_gate(drawing, item, upward, channel))
    return pins


def near_end(strip: db.Box, upward: bool) -> int:
    """y of the via1 on a strip, at its end that faces the channel."""
    return strip.top - rules.STRIP_VIA_INSET if upward else strip.bottom + rules.STRIP_VIA_INSET


def draw_buses(drawing: Drawing, item, strips: list, upward: bool) -> None:
    """via1 on every strip of the channel-side net, joined in met2, and a met1 bar past the far
    end of the diffusion for a source that is off the rail."""
    near, far = item.buses()
    if near is not None:
        joined = [strip for index, strip in enumerate(strips) if item.strip_net(index) == near]
        for strip in joined:
            drawing.via1(strip.center().x, near_end(strip, upward))
        if len(joined) > 1:
            y, half = near_end(joined[0], upward), rules.VIA1_PAD[1] // 2
            drawing.box(rules.MET2, joined[0].center().x, y - half, joined[-1].center().x, y + half)

    if far is None:
        return
    drawing.via1(strips[0].center().x, near_end(strips[0], upward))
    joined = [strip for index, strip in enumerate(strips) if item.strip_net(index) == far]
    if len(joined) == 1:
        return
    if upward:
        edge = min(strip.bottom for strip in strips)
        bottom, top = edge - rules.FAR_BAR_GAP - rules.FAR_BAR_WIDTH, edge - rules.FAR_BAR_GAP
    else:
        edge = max(strip.top for strip in strips)
        bottom, top = edge + rules.FAR_BAR_GAP, edge + rules.FAR_BAR_GAP + rules.FAR_BAR_WIDTH
    drawing.box(rules.MET1, min(strip.left for strip in joined), bottom, max(strip.right for strip in joined), top)
    for strip in joined:
        if upward:
            drawing.box(rules.MET1, strip.left, bottom, strip.right, strip.bottom + rules.STRAP_OVERLAP)
        else:
            drawing.box(rules.MET1, strip.left, strip.top - rules.STRAP_OVERLAP, strip.right, top)


def draw_gate(drawing: Drawing, item, upward: bool, channel: str) -> Pin:
    """Jog from the gate contacts to the gate column, and via1 up to met2."""
    join_contacts(drawing, item)

    gate = item.box(item.cell.gate)
    x = item.gate_column()
    half = rules.VIA1_PAD[0] // 2
    if upward:
        bottom, top = gate.bottom + rules.GATE_JOG_LOW, gate.bottom + rules.GATE_JOG_HIGH
    else:
        bottom, top = gate.top - rules.GATE_JOG_HIGH, gate.top - rules.GATE_JOG_LOW
    drawing.box(rules.MET1, min(x - half, gate.left), bottom, max(x + half, gate.right), top)
    drawing.via1(x, (bottom + top) // 2)
    return Pin(item.instance.nets["gate"], x, (bottom + top) // 2, channel)


def join_contacts(drawing: Drawing, item) -> None:
    """A multi-finger device's gate contacts joined in local interconnect and poly.

    A 0.15 um nfet's gate contacts stand closer than the poly and local interconnect spacing,
    so the fingers' contacts are joined in both layers as well as in met1."""
    contacts = [item.box(contact) for contact in item.cell.contacts]
    if len(contacts) < 2:
        return
    left = min(contact.left for contact in contacts)
    right = max(contact.right for contact in contacts)
    bottom = min(contact.bottom for contact in contacts)
    top = max(contact.top for contact in contacts)
    drawing.box(rules.LI, left, bottom, right, top)
    drawing.box(rules.POLY, left, bottom - rules.POLY_OVER_CONTACT, right, top + rules.POLY_OVER_CONTACT)


def trans_tuple(item) -> tuple:
    trans = item.trans()
    return trans.angle, trans.is_mirror(), trans.disp.x, trans.disp.y




@dataclass
class Stack:
    """Heights of the rows, channels and rings, from the bottom of the substrate ring."""

    channel_base: dict
    ntap: tuple = ()
    nwell: tuple = ()

    def track(self, routing: route.RoutePlan, channel: str, net: str) -> int:
        return self.channel_base[channel] + rules.TRACK_PITCH // 2 + routing.levels[channel][net] * rules.TRACK_PITCH


def stack(plan: floorplan.Floorplan, routing: route.RoutePlan) -> Stack:
    """Give every placed item its y, bottom up."""
    pitch = rules.TRACK_PITCH
    aligned = rules.RING_WIDTH + rules.DIFF_TO_RING + max(
        item.cell.gate.top - item.cell.diff.bottom for item in plan.nfets)
    for item in plan.nfets:
        item.y = aligned - item.cell.gate.top
    jog_top = max(item.y + item.cell.gate.bottom + rules.GATE_JOG_HIGH for item in plan.nfets)
    base = {"N": jog_top + rules.CHANNEL_MARGIN}
    base["P"] = base["N"] + routing.level_count("N") * pitch
    result = Stack(base)

    # pfet row inside its tap ring
    ntap_bottom = base["P"] + routing.level_count("P") * pitch + rules.CHANNEL_MARGIN + rules.NWELL_OVER_TAP
    jog_floor = ntap_bottom + rules.RING_WIDTH + rules.CHANNEL_MARGIN
    aligned = max(jog_floor - (item.cell.gate.top - rules.GATE_JOG_HIGH) + item.cell.gate.bottom
                  for item in plan.pfets)
    for item in plan.pfets:
        item.y = aligned - item.cell.gate.bottom
    pfet_top = max(max(item.box(item.cell.diff).top + rules.IMPLANT_OVERLAP,
                       item.box(item.cell.left).top, item.box(item.cell.right).top) for item in plan.pfets)
    extents = [item.extent() for item in plan.pfets]
    result.ntap = (min(low for low, _ in extents) - rules.NTAP_INSIDE - rules.RING_WIDTH, ntap_bottom,
                   max(high for _, high in extents) + rules.NTAP_INSIDE + rules.RING_WIDTH,
                   pfet_top + rules.DIFF_TO_RING + rules.RING_WIDTH)
    grow = rules.NWELL_OVER_TAP
    left, bottom, right, top = result.ntap
    result.nwell = (left - grow, bottom - grow, right + grow, top + grow)
    return result


def draw_implants(drawing: Drawing, items: list, implant: tuple) -> None:
    """One implant and one LVT box over a whole row, so no gaps between cells remain."""
    for layer in (implant, rules.LVTN):
        boxes = [item.box(item.cell.layers[layer]) for item in items if layer in item.cell.layers]
        if not boxes:
            raise LayoutError(f"drawing: the row of {items[0].cell.name} has no layer {layer}")
        outline = boxes[0]
        for box in boxes[1:]:
            outline += box
        drawing.box(layer, outline.left, outline.bottom, outline.right, outline.top)


def draw_routing(drawing: Drawing, routing: route.RoutePlan, heights: Stack, pins: list) -> None:
    def track(channel, net):
        return heights.track(routing, channel, net)

    for pin in pins:
        y = track(pin.channel, pin.net)
        drawing.box(rules.MET2, pin.x - rules.COLUMN_WIDTH // 2, pin.y, pin.x + rules.COLUMN_WIDTH // 2, y)
        drawing.via2(pin.x, y)
    for channel in route.CHANNELS:
        for net, (left, right) in routing.spans[channel].items():
            y = track(channel, net)
            drawing.box(rules.MET3, left, y - rules.TRACK_WIDTH // 2, right, y + rules.TRACK_WIDTH // 2)

    half, end = rules.BRIDGE_WIDTH // 2, rules.BRIDGE_END
    for net, x in routing.bridges.items():
        low, high = track("N", net), track("P", net)
        drawing.box(rules.MET4, x - half, low - end, x + half, high + end)
        drawing.via3(x, low)
        drawing.via3(x, high)


def label_ports(drawing: Drawing, ports: list, routing: route.RoutePlan, heights: Stack) -> None:
    """Ground on the substrate ring, the supply on the n-tap ring, the rest on their tracks."""
    for port in ports:
        if port == GROUND:
            drawing.labels.append((rules.MET1_LABEL, port, 0, rules.RING_WIDTH // 2))
        elif port == SUPPLY:
            left, _, right, top = heights.ntap
            drawing.labels.append((rules.MET1_LABEL, port, rules.on_grid((left + right) // 2),
                                   top - rules.RING_WIDTH // 2))
        else:
            channel = "P" if port in routing.spans["P"] else "N"
            if port not in routing.spans[channel]:
                raise LayoutError(f"drawing: port {port} has no track to carry its label")
            left, right = routing.spans[channel][port]
            drawing.labels.append((rules.MET3_LABEL, port, rules.on_grid((left + right) // 2),
                                   heights.track(routing, channel, port)))


def assemble(instances: list, cells: dict, ports: list):
    """Place and route the block; returns the drawing, the block's placement and the periphery's routing."""
    from cedil.layout import core

    return core.assemble(instances, cells, ports)

