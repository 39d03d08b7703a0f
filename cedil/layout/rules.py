"""Layers of sky130A and the dimensions the generator draws with, in nanometres."""

# GDS layer and datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)
MET3_LABEL = (70, 5)
MET4_LABEL = (71, 5)

# Manufacturing grid
GRID = 5


def on_grid(value: float) -> int:
    return GRID * round(value / GRID)


# Wider devices are drawn as equal fingers of at most this width.
FINGER_WIDTH_MAX = 8.0
# Magic's generators round lengths and widths to 0.01 um. LVS allows 1% on the total width.
SIZE_GRID = 0.01
WIDTH_TOLERANCE = 0.009

# Contacts
LICON_SIZE = 170
MCON_SIZE = 170
VIA1_SIZE = 150
VIA2_SIZE = 200
VIA3_SIZE = 200

# A via1 pad is taller than wide, so that the two strips of a 0.15 um nfet,
# 0.44 um apart, keep 0.18 um of metal between their pads.
VIA1_PAD = (260, 320)
VIA2_PAD = (280, 370)
STACK_PAD_LOW = 400
STACK_PAD_HIGH = 500

# Columns, tracks and bridges
COLUMN_WIDTH = 260
GATE_COLUMN_OFFSET = 500
TRACK_WIDTH = 340
TRACK_PITCH = 700
TRACK_OVERHANG = 300
TRACK_MIN_LENGTH = 1000
TRACK_GAP = 500
BRIDGE_WIDTH = 340
BRIDGE_PITCH = 800
RING_BRIDGE_PITCH = 1600
BRIDGE_END = 200
CHANNEL_MARGIN = 500

# Device rows. The gate jog starts 0.1 um past the edge of the gate contact that
# faces the diffusion, which keeps it 0.24 um clear of the source and drain strips.
INSTANCE_MARGIN = 250
DIFF_MARGIN = 150
GATE_JOG_LOW = 100
GATE_JOG_HIGH = 420
STRIP_VIA_INSET = 200
DUMMY_STRAP = 300
STRAP_OVERLAP = 50

# Fingers. The generator draws a gate contact's poly 80 nm past its local interconnect on
# the two sides that face along the gate. A source that is not on the rail joins its strips
# with a met1 bar past the far end of the diffusion.
POLY_OVER_CONTACT = 80
FAR_BAR_GAP = 180
FAR_BAR_WIDTH = 220

# Taps, rings and wells
RING_WIDTH = 500
CONTACT_PITCH = 500
# Pads of local interconnect under the contacts of a ring's long sides, at the contact pitch,
# leave the least spacing of the layer between them.
LI_PAD = 330
LI_SPACE = 170
IMPLANT_OVERLAP = 125
DIFF_TO_RING = 600
NTAP_INSIDE = 500
NWELL_OVER_TAP = 400
BLOCK_MARGIN = 1000

# Capacitors and resistors
CAP_GAP = 1500
RESISTOR_GAP = 1500
RESISTOR_STAGGER = 1200
RESISTOR_TO_NWELL = 1500
RESISTOR_TO_CAP = 2500
CAP_TO_RING = 1000
PLATE_INSET = 500
