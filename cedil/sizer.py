"""Sizes wake-rx-400 from its specification with the gm/ID tables, and predicts its figures.

The rings are sized first, against the estimated wiring of their nets. The injectors
come from the Adler-type limit with the dual-injection factor, their currents'
harmonics taken from the tables, and the DC return legs hand back the injector pairs'
quiescent current. A charge model gives the rings' frequency from their current at
every corner, and the DAC's base and unit are chosen so that the eight codes cover the
output frequency at all nine corners.

Every transistor that the model leans on is drawn as a whole number of devices of the
tables' reference width, so that the tables' figures per micron hold for it.
"""

import math
from dataclasses import dataclass, replace

import numpy as np

from cedil import gmid, kit
from cedil.benches.lock import ENABLE
from cedil.benches.waveform import DRIFT_LIMIT
from cedil.equations import injection
from cedil.equations.locking import doubler_ceiling
from cedil.ngspice import CORNERS
from cedil.sizes import NFET_MIN_WIDTH, Fet, Sizes
from cedil.spec import Spec, SpecError

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
UNIT = 2.0  # um, the tables' reference width

# Wiring on each ring net, summed per net by `python3 -m cedil wiring` from the "rc" extraction
# of the compact layout of commit 7b92d1e, before its core n-tap rings were closed (Layout of
# wake-rx-400, Wiring). A3 and B3 carry the buffer capacitors' bottom plates. The present
# layout carries up to 2.6 fF more. With its figures RING_SHARE would take the rings to three
# nfet and five pfet units, so the table stands (Sizer of wake-rx-400, Method).
WIRING = {"A1": 15.7e-15, "A2": 11.7e-15, "A3": 18.7e-15, "B1": 14.8e-15, "B2": 11.9e-15, "B3": 19.1e-15}
NO_WIRING = dict.fromkeys(WIRING, 0.0)

# drain capacitance per um at VDS 0.4 V and tt, from an AC reading that tests/test_sizer.py repeats
DRAIN_CAPACITANCE = {NFET: 0.71e-15, PFET: 0.51e-15}

# Charge that the rings draw per period over the nodes' own C VR. The latches and the
# stages conduct through each other during every edge. Set from the frequency of the
# calibration design at tt, code 5, in doc/sizer.md.
RING_CHARGE_FACTOR = 1.34

# A ring stage's average supply current is this share of its driver's on-current at
# VGS = VR. Set from VR of the calibration design at tt, codes 0, 5 and 7.
RING_DRIVE = 0.6

# Phase that the ring's loop gives up per unit of fractional frequency offset. Three
# first-order stages at 60 degrees each would give 3 sqrt(3) / 4, about 1.30. The value
# here is set from the locking range of the calibration design at 100 mV (doc/sizer.md).
RING_PHASE_SLOPE = 0.72

# On the schematics the band stops growing at about 100 mV on each input. At 200 mV its
# edges are set by the rings' own failures rather than by a phase slip: A and B leave
# antiphase at the low edge, and one line toggles at the input frequency at the high edge.
# No term of the circuit was found for where that happens, so the limit is the wider band
# that the second specification's schematic locked over, at 100 or 200 mV (Sizer of
# wake-rx-400, Range at large injection).
BAND_LIMIT = 0.42

MIM_DENSITY = 2e-15  # F/um2 of cap_mim_m3_1
MIRROR_LENGTH = 0.5

# The buffer's bias resistor is res_xhigh_po, about 114 kOhm at this length, which holds
# the first inverter's bias with its 50 fF coupling capacitor and gate for about four
# output periods. The 22 kOhm res_high_po of the same length let the input drift within
# each half period of the ring's flat low phase, and at ss and sf, -20 C and 200 mV LOP
# stopped switching (Sizer of wake-rx-400, Output buffer).
BUFFER_RESISTOR_LENGTH = 20.0  # um

# Least own capacitance of a ring node, as a share of the smallest wiring. At 0.75 the rings
# shrank with the compact layout's wiring and the extracted block free-ran at 59% of the
# schematic's frequency at every code. At 2 the model gives 208 uA at tt and 100 mV.
RING_SHARE = 1.5

# Each latch inverter fights its node's edge until the other ring's node crosses, so the
# latches are kept at a sixth of the ring. At a third, the extracted block at ss, -20 C
# needed VR within 30 mV of VDDC for 400 MHz and no trim code reached it.
LATCH_SHARE = 1 / 6

# The extracted rings need more VR for 400 MHz than the charge model gives, by about
# 20 mV at tt and 40 mV at ss, -20 C, the corner that sets the top code. There the DAC
# legs sit in triode and that error halves their current, so the DAC's current per um
# is read this much closer to VDDC.
DAC_HEADROOM_ALLOWANCE = 0.03  # V

# Margin on the specification's locking range. With the core's n-tap rings closed, the sizes
# of three injector units measured 14.8% at tt and 100 mV on the extracted block, where the
# model gave 25.2%, about 1 / 1.7 of it (Sizer of wake-rx-400, Injectors).
DESIGN_MARGIN = 1.7
MOST_INJECTOR_UNITS = 12
PMOS_SHARE = 0.5  # quiescent current of the PMOS pair over the NMOS pair's
TOP_CODE_CURRENT = 230e-6  # A from VDDC at tt, top code, stronger amplitude (the plan's budget)

# Each trim step in the locked-state centre, as a share of the lower code's frequency, is
# held to this share of the smallest locking range over the nine corners at the weaker
# amplitude (Cedil architecture, Circuit)
STEP_SHARE = 0.6
CORNER_NAMES = tuple(name for name, _, _ in CORNERS)

# An injector's drain sits near ground for about half of each output period, where the
# device leaves saturation and its current collapses. This share of the tables' rise of
# the mean current and of their second harmonic is counted. It is set from the NMOS
# pair's mean current in the calibration design at 200 mV (doc/sizer.md).
INJECTOR_SATURATION = 0.3

# A 0.35 um res_high_po, per um of length and for its two heads, from an op reading at tt
# and 0.6 V of 5, 20 and 40 um that tests/test_sizer.py repeats
POLY_RESISTANCE_PER_UM = 995.0  # ohm
POLY_HEAD_RESISTANCE = 970.0  # ohm

# phase between the ring and the injection when the injection starts, the median of a
# uniformly random phase
STARTING_PHASE = math.pi / 2  # rad


class SizingError(SpecError):
    """A specification that the sizer cannot meet. The message starts with the field."""


def fet(count: int, length: float) -> Fet:
    return Fet(UNIT, round(length, 2), int(count))


def width(size: Fet) -> float:
    return size.w * size.m


def lookup(device: str, corner: str, quantity: str, length: float, vgs: float, vds: float, tables) -> float:
    return float(gmid.lookup(device, corner, quantity, length, vgs, vds, folder=tables))


def diode_voltage(device: str, corner: str, length: float, current_per_um: float, tables) -> float:
    """VGS of a diode-connected device carrying this current per micron."""
    low, high = 0.05, kit.HIGHEST_SUPPLY
    for _ in range(60):
        middle = (low + high) / 2
        if lookup(device, corner, "id", length, middle, middle, tables) < current_per_um:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def average_gate_capacitance(device: str, corner: str, length: float, swing: float, tables) -> float:
    """Charge-averaged Cgg per micron for a gate swung from 0 to the swing, drain at mid-swing."""
    voltages = np.linspace(0.0, swing, 9)
    values = gmid.lookup(device, corner, "cgg", length, voltages, max(swing / 2, 0.01), folder=tables)
    return float(np.trapezoid(values, voltages) / swing)


@dataclass
class RingModel:
    """The ring's node capacitance and its current at a supply VR, at one corner."""

    sizes: Sizes
    corner: str
    tables: object
    wiring: dict

    def node_capacitances(self, vr: float) -> dict:
        s, corner, tables = self.sizes, self.corner, self.tables
        gate = {
            "ring": width(s.ring_n) * average_gate_capacitance(NFET, corner, s.ring_n.l, vr, tables)
            + width(s.ring_p) * average_gate_capacitance(PFET, corner, s.ring_p.l, vr, tables),
            "latch": width(s.latch_n) * average_gate_capacitance(NFET, corner, s.latch_n.l, vr, tables)
            + width(s.latch_p) * average_gate_capacitance(PFET, corner, s.latch_p.l, vr, tables),
        }
        drains = (DRAIN_CAPACITANCE[NFET] * (width(s.ring_n) + width(s.latch_n))
                  + DRAIN_CAPACITANCE[PFET] * (width(s.ring_p) + width(s.latch_p)))

        # each ring node drives the next stage and one latch inverter
        base = gate["ring"] + gate["latch"] + drains
        injected = 2 * DRAIN_CAPACITANCE[NFET] * width(s.injector_n) + DRAIN_CAPACITANCE[PFET] * width(s.return_p)
        injected_b = 2 * DRAIN_CAPACITANCE[PFET] * width(s.injector_p) + DRAIN_CAPACITANCE[NFET] * width(s.return_n)
        buffer_gate = (width(s.buffer_first_n) * average_gate_capacitance(NFET, corner, s.buffer_first_n.l, 1.0, tables)
                       + width(s.buffer_first_p) * average_gate_capacitance(PFET, corner, s.buffer_first_p.l, 1.0,
                                                                            tables))
        coupling = MIM_DENSITY * s.buffer_cap_side ** 2
        tapped = coupling * buffer_gate / (coupling + buffer_gate)
        own = {"A1": base + injected, "A2": base, "A3": base + tapped,
               "B1": base + injected_b, "B2": base, "B3": base + tapped}
        return {node: value + self.wiring[node] for node, value in own.items()}

    def on_current(self, vr: float) -> float:
        """Mean of the ring stage's pull-down and pull-up current at VGS = VR, VDS = VR / 2."""
        s = self.sizes
        pull_down = width(s.ring_n) * lookup(NFET, self.corner, "id", s.ring_n.l, vr, vr / 2, self.tables)
        pull_up = width(s.ring_p) * lookup(PFET, self.corner, "id", s.ring_p.l, vr, vr / 2, self.tables)
        return (pull_down + pull_up) / 2

    def supply_for(self, current: float) -> float:
        """VR at which the two rings draw this current."""
        low, high = 0.3, 1.0
        if 2 * RING_DRIVE * self.on_current(high) < current:
            return high
        for _ in range(30):
            middle = (low + high) / 2
            if 2 * RING_DRIVE * self.on_current(middle) < current:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def frequency(self, current: float) -> tuple[float, float]:
        """The rings' frequency and VR when they share this current."""
        vr = self.supply_for(current)
        charge = RING_CHARGE_FACTOR * sum(self.node_capacitances(vr).values()) * vr
        return current / charge, vr


@dataclass
class Bias:
    """Reference, replica and mirror currents at one corner."""

    reference_vsg: float
    replica_current_n: float
    replica_current_p: float
    vbn: float  # VGS of the NMOS replica
    vbp: float  # VSG of the PMOS replica


def bias(sizes: Sizes, spec: Spec, corner: str, tables) -> Bias:
    reference = spec.reference_current
    vsg = diode_voltage(PFET, corner, sizes.reference.l, reference / width(sizes.reference), tables)
    feed = reference * width(sizes.replica_feed) / width(sizes.reference)
    vbn = diode_voltage(NFET, corner, sizes.replica_n.l, feed / width(sizes.replica_n), tables)
    sink = feed * width(sizes.replica_sink) / width(sizes.replica_n)
    vbp = diode_voltage(PFET, corner, sizes.replica_p.l, sink / width(sizes.replica_p), tables)
    return Bias(vsg, feed, sink, vbn, vbp)


def mirror_current(spec: Spec, sizes: Sizes, leg: Fet, vsd: float, bias_point: Bias, corner: str, tables) -> float:
    """Current of a pfet leg that mirrors the reference diode, at its own VSD."""
    per_um = lookup(PFET, corner, "id", leg.l, bias_point.reference_vsg, max(vsd, 0.01), tables)
    diode = lookup(PFET, corner, "id", sizes.reference.l, bias_point.reference_vsg, bias_point.reference_vsg, tables)
    return spec.reference_current / width(sizes.reference) * width(leg) * per_um / diode


def dac_current(spec: Spec, sizes: Sizes, code: int, vr: float, bias_point: Bias, corner: str, tables) -> float:
    legs = Fet(width(sizes.dac_base) + code * width(sizes.dac_unit), sizes.dac_base.l)
    return mirror_current(spec, sizes, legs, spec.vddc - vr, bias_point, corner, tables)


def pair_harmonics(device: str, corner: str, size: Fet, bias_voltage: float, amplitude: float, vds: float,
                   tables) -> injection.Harmonics:
    """Mean, fundamental and second harmonic of an injector pair's current, from the tables,
    with the drain held at its node's mean voltage.

    The drain in fact spends about half of each output period near ground, where the
    device carries little, so only INJECTOR_SATURATION of the rise of the mean and of the
    second harmonic is counted."""
    samples = 256
    angles = np.linspace(0, 2 * np.pi, samples, endpoint=False)
    swing = amplitude * np.cos(angles)
    gates = np.clip(np.concatenate([bias_voltage + swing, bias_voltage - swing]), 0.0, kit.HIGHEST_SUPPLY)
    currents = width(size) * np.asarray(gmid.lookup(device, corner, "id", size.l, gates, vds, folder=tables))
    spectrum = np.fft.rfft(currents[:samples] + currents[samples:]) / samples
    resting = 2 * width(size) * float(gmid.lookup(device, corner, "id", size.l, bias_voltage, vds, folder=tables))
    mean = resting + INJECTOR_SATURATION * (float(spectrum[0].real) - resting)
    return injection.Harmonics(mean, INJECTOR_SATURATION * float(2 * abs(spectrum[1])),
                               INJECTOR_SATURATION * float(2 * abs(spectrum[2])))


@dataclass
class Operating:
    """The block at one corner, one code and one amplitude."""

    frequency: float
    vr: float
    dac: float
    core: float
    injected_n: injection.Harmonics
    injected_p: injection.Harmonics


def operate(spec: Spec, sizes: Sizes, corner: str, code: int, amplitude: float, wiring: dict,
            tables) -> Operating:
    """Frequency, VR and VDDC current of the free-running block with the injectors' DC at this amplitude.

    VR settles where the rings draw what the DAC and the DC paths give them. The rings
    draw more as VR rises and the DAC gives less, so one crossing is found by bisection."""
    ring = RingModel(sizes, corner, tables, wiring)
    point = bias(sizes, spec, corner, tables)

    def supply(vr):
        node = vr / 2
        dac = dac_current(spec, sizes, code, vr, point, corner, tables)
        injected_n = pair_harmonics(NFET, corner, sizes.injector_n, point.vbn, amplitude, node, tables)
        injected_p = pair_harmonics(PFET, corner, sizes.injector_p, point.vbp, amplitude, spec.vddc - node, tables)
        returned_p = mirror_current(spec, sizes, sizes.return_p, spec.vddc - node, point, corner, tables)
        returned_n = return_n_current(sizes, point, node, corner, tables)

        # the return legs and the injector pairs move DC in and out of the rings
        net = (returned_p - injected_n.dc) + (injected_p.dc - returned_n)
        return dac, dac + net, injected_n, injected_p, returned_p

    low, high = 0.3, spec.vddc - 0.01
    for _ in range(30):
        middle = (low + high) / 2
        if 2 * RING_DRIVE * ring.on_current(middle) < supply(middle)[1]:
            low = middle
        else:
            high = middle
    vr = (low + high) / 2
    dac, current, injected_n, injected_p, returned_p = supply(vr)
    charge = RING_CHARGE_FACTOR * sum(ring.node_capacitances(vr).values()) * vr
    replicas = point.replica_current_n + point.replica_current_p
    core = spec.reference_current + replicas + dac + returned_p + injected_p.dc
    return Operating(max(current, 0.0) / charge, vr, dac, core, injected_n, injected_p)


def oscillation_current(sizes: Sizes, corner: str, vr: float, wiring: dict, tables) -> float:
    """Iso, the current with which the ring's stage drives A1, its driver's mean on-current at VR."""
    return RingModel(sizes, corner, tables, wiring).on_current(vr)


def range_from_angle(angle: float) -> float:
    """Locking range, as a fraction of the centre, that a phase of +-angle buys the ring,
    up to the band limit."""
    return min(2 * angle / RING_PHASE_SLOPE, BAND_LIMIT)


@dataclass
class Lock:
    ratio: float
    angle: float
    range: float
    time: float


@dataclass
class Startup:
    """How the NMOS injectors' bias comes up after power-up."""

    slew: float  # s, for the feed current to charge VBN's node to its final voltage
    constant: float  # s, of the exponential settling that follows
    current: float  # A, the NMOS pair's quiescent current


def bias_startup(spec: Spec, sizes: Sizes, corner: str, tables) -> Startup:
    """VBN from power-up, with every node discharged.

    The feed current charges VBN's node, which carries each NMOS injector's coupling
    capacitor through its bias resistor, until the replica diode takes the current
    over. The rest decays with the node's capacitance over the diode's gm, plus the RC
    of each resistor and its capacitor."""
    point = bias(sizes, spec, corner, tables)
    coupling = MIM_DENSITY * sizes.coupling_cap_side ** 2
    resistor = POLY_RESISTANCE_PER_UM * sizes.bias_resistor_length + POLY_HEAD_RESISTANCE

    def gate(size: Fet) -> float:
        return width(size) * lookup(NFET, corner, "cgg", size.l, point.vbn, point.vbn, tables)

    branch = coupling + gate(sizes.injector_n)
    node = 2 * branch + gate(sizes.replica_n) + gate(sizes.replica_sink) + gate(sizes.return_n)
    gm = width(sizes.replica_n) * lookup(NFET, corner, "gm", sizes.replica_n.l, point.vbn, point.vbn, tables)

    # the feed gives less as VBN rises and its VSD shrinks
    voltages = np.linspace(0.0, point.vbn, 9)
    feed = np.array([mirror_current(spec, sizes, sizes.replica_feed, spec.vddc - voltage, point, corner, tables)
                     for voltage in voltages])
    slew = float(np.trapezoid(node / feed, voltages))

    current = 2 * point.replica_current_n * width(sizes.injector_n) / width(sizes.replica_n)
    return Startup(slew, node / gm + resistor * branch, current)


def lock_time(startup: Startup, span: float, frequency: float, ring_current: float) -> float:
    """Seconds from the lock bench's enable until the output's phase lies within the lock
    test's drift.

    Two errors decay together. While the NMOS pair's bias is short, the pair draws that
    much less out of ring A. By the charge model the rings then run fast by the
    shortfall over their current, and the locked phase sits off its final value by
    that offset over the half range. The phase that the injection starts with settles
    by Adler's equation, at the half range in rad/s. The PMOS pair's bias, which
    follows VBN through the sink, is left out (Sizer of wake-rx-400, Misses)."""
    half_range = math.pi * span * frequency

    def phase(time: float) -> float:
        """Both errors in output periods, at a time after the enable."""
        since = ENABLE + time - startup.slew
        shortfall = startup.current * math.exp(-max(since, 0.0) / startup.constant)
        held = shortfall / ring_current / (math.pi * span)
        settling = math.atan(math.tan(STARTING_PHASE / 2) * math.exp(-half_range * time)) / math.pi
        return held + settling

    early, late = 0.0, startup.constant + 1 / half_range
    for _ in range(60):
        if phase(late) <= DRIFT_LIMIT:
            break
        early, late = late, 2 * late
    else:
        raise ValueError(f"the phase is still {phase(late):g} of an output period after {late:g} s")
    for _ in range(60):
        middle = (early + late) / 2
        if phase(middle) > DRIFT_LIMIT:
            early = middle
        else:
            late = middle
    return late


def lock(spec: Spec, sizes: Sizes, corner: str, amplitude: float, vr: float, operating: Operating,
         wiring: dict, tables, saturate: bool = False) -> Lock:
    """Locking range from the Adler-type limit of the current-reuse ILFM paper, and the
    lock time that the lock bench measures. With saturate, an injection past the limit
    takes the full angle, and so the doubler's ceiling, instead of raising."""
    iso = oscillation_current(sizes, corner, vr, wiring, tables)
    single = (operating.injected_n.second + operating.injected_p.second) / 2
    gm = single / amplitude

    # the NMOS pair on A1 and the PMOS pair on B1 inject into the one differential node pair
    ratio = injection.injection_ratio(gm, amplitude, iso, injection.DUAL_INJECTION)
    if saturate and ratio >= 1:
        angle = math.pi / 2
    else:
        angle = injection.alpha_max(gm, amplitude, iso, injection.DUAL_INJECTION)
    span = range_from_angle(angle)

    # the rings' current at this point, by the charge model
    ring = RingModel(sizes, corner, tables, wiring)
    current = operating.frequency * RING_CHARGE_FACTOR * sum(ring.node_capacitances(vr).values()) * vr
    time = lock_time(bias_startup(spec, sizes, corner, tables), span, operating.frequency, current)
    return Lock(ratio, angle, span, time)


def check(spec: Spec) -> None:
    if spec.locking_range >= doubler_ceiling():
        raise SizingError("targets.locking_range",
                          f"{100 * spec.locking_range:g}% is not below a doubler's ceiling of "
                          f"{100 * doubler_ceiling():.1f}%")


def ring_sizes(spec: Spec, tables) -> tuple[Fet, Fet, Fet, Fet]:
    """The smallest ring whose own node capacitance reaches RING_SHARE of the wiring,
    balanced at a nominal VR."""
    nominal = 0.75 * spec.vddc
    n_length, p_length = 0.15, max(0.35, round(spec.pfet_minimum_length * 1e6, 2))
    balance = (lookup(NFET, "tt", "id", n_length, nominal, nominal / 2, tables)
               / lookup(PFET, "tt", "id", p_length, nominal, nominal / 2, tables))
    count = 1
    while True:
        ring_n, ring_p = fet(count, n_length), fet(max(1, round(balance * count)), p_length)
        own = (width(ring_n) * (average_gate_capacitance(NFET, "tt", n_length, nominal, tables)
                                + DRAIN_CAPACITANCE[NFET])
               + width(ring_p) * (average_gate_capacitance(PFET, "tt", p_length, nominal, tables)
                                  + DRAIN_CAPACITANCE[PFET]))
        if own >= RING_SHARE * min(WIRING.values()):
            break
        count += 1

    latch_n = Fet(round(max(NFET_MIN_WIDTH, LATCH_SHARE * width(ring_n)), 2), n_length)
    latch_p = Fet(round(LATCH_SHARE * width(ring_p), 2), p_length)
    return ring_n, ring_p, latch_n, latch_p


def injector_pair(spec: Spec, base: Sizes, count_n: int, tables) -> Sizes:
    """The NMOS pair at count_n units, the PMOS pair at PMOS_SHARE of its quiescent current,
    and the return legs that carry each pair's quiescent current.

    The return legs mirror the replicas that bias the pairs, so they follow the pairs'
    quiescent current over process and temperature."""
    sizes = replace(base, injector_n=fet(count_n, base.replica_n.l))
    point = bias(sizes, spec, "tt", tables)

    # The PMOS pair runs at PMOS_SHARE of the NMOS pair's quiescent current. Matching its
    # second harmonic would take several times the NMOS pair's current (doc/sizer.md).
    injector_p = fet(max(1, round(PMOS_SHARE * count_n * base.replica_p.m / base.replica_n.m)), base.replica_p.l)

    # each pair's two devices at the replica's current density
    quiescent_n = 2 * point.replica_current_n * width(sizes.injector_n) / width(sizes.replica_n)
    quiescent_p = 2 * point.replica_current_p * width(injector_p) / width(sizes.replica_p)
    unit_p = spec.reference_current / width(sizes.reference) * UNIT
    unit_n = point.replica_current_n / width(sizes.replica_n) * UNIT
    return_p = fet(max(1, round(quiescent_n / unit_p)), sizes.reference.l)
    return_n = fet(max(1, round(quiescent_p / unit_n)), sizes.replica_n.l)
    return replace(sizes, injector_p=injector_p, return_p=return_p, return_n=return_n)


def needed_width(spec: Spec, sizes: Sizes, corner: str, amplitude: float, wiring: dict, tables) -> float:
    """DAC width in um at which the free-running centre sits at the output frequency."""
    ring = RingModel(sizes, corner, tables, wiring)

    # VR at which the rings' own drive runs them at the output frequency
    def pace(vr):
        return 2 * RING_DRIVE * ring.on_current(vr) / (RING_CHARGE_FACTOR * sum(ring.node_capacitances(vr).values())
                                                       * vr)

    low, high = 0.3, 1.0
    for _ in range(30):
        middle = (low + high) / 2
        if pace(middle) < spec.output_frequency:
            low = middle
        else:
            high = middle
    vr = (low + high) / 2
    current = 2 * RING_DRIVE * ring.on_current(vr)

    # less what the injector pairs and the return legs put in
    point = bias(sizes, spec, corner, tables)
    node = vr / 2
    injected_n = pair_harmonics(NFET, corner, sizes.injector_n, point.vbn, amplitude, node, tables)
    injected_p = pair_harmonics(PFET, corner, sizes.injector_p, point.vbp, amplitude, spec.vddc - node, tables)
    returned_p = mirror_current(spec, sizes, sizes.return_p, spec.vddc - node, point, corner, tables)
    returned_n = return_n_current(sizes, point, node, corner, tables)
    dac = current - (returned_p - injected_n.dc) - (injected_p.dc - returned_n)
    headroom = spec.vddc - vr - DAC_HEADROOM_ALLOWANCE
    per_um = mirror_current(spec, sizes, Fet(1.0, sizes.dac_base.l), headroom, point, corner, tables)
    return dac / per_um


def return_n_current(sizes: Sizes, point: Bias, node: float, corner: str, tables) -> float:
    return (point.replica_current_n * width(sizes.return_n) / width(sizes.replica_n)
            * lookup(NFET, corner, "id", sizes.return_n.l, point.vbn, node, tables)
            / lookup(NFET, corner, "id", sizes.replica_n.l, point.vbn, point.vbn, tables))


def buffer_sizes(spec: Spec, tables) -> tuple[Fet, Fet, Fet, Fet]:
    """The second inverter slews the LO load in a tenth of a period, the first drives the second."""
    vdd = spec.vddo
    n_length, p_length = 0.15, max(0.35, round(spec.pfet_minimum_length * 1e6, 2))
    balance = (lookup(NFET, "tt", "id", n_length, vdd, vdd / 2, tables)
               / lookup(PFET, "tt", "id", p_length, vdd, vdd / 2, tables))
    slew = spec.output_load * vdd * 10 * spec.output_frequency
    count = max(1, math.ceil(slew / (UNIT * lookup(NFET, "tt", "id", n_length, vdd, vdd / 2, tables))))
    second_n, second_p = fet(count, n_length), fet(max(1, round(balance * count)), p_length)

    # a taper of about three from the second inverter's gate back to the first's
    second_gate = (width(second_n) * average_gate_capacitance(NFET, "tt", n_length, vdd, tables)
                   + width(second_p) * average_gate_capacitance(PFET, "tt", p_length, vdd, tables))
    first_count = max(1, round(count * second_gate / spec.output_load / 3))
    first_n, first_p = fet(first_count, n_length), fet(max(1, round(balance * first_count)), p_length)
    return first_n, first_p, second_n, second_p


@dataclass
class Sized:
    sizes: Sizes
    needed_widths: dict  # DAC width in um that centres each corner and amplitude at the output frequency
    notes: list


def size(spec: Spec, tables=gmid.TABLES) -> Sized:
    """Sizes the doubler for the laid-out block, its ring nets carrying WIRING each."""
    check(spec)
    notes = []
    ring_n, ring_p, latch_n, latch_p = ring_sizes(spec, tables)
    first_n, first_p, second_n, second_p = buffer_sizes(spec, tables)
    mirror = fet(1, MIRROR_LENGTH)
    replica_n, replica_p = fet(1, 0.15), fet(2, ring_p.l)
    small_p = Fet(0.84, ring_p.l)

    # A trim switch passes IBIAS, near 0.41 V at tt, where a minimum nfet barely conducts
    # and the pfet is off. At minimum size a leg's gate settled with a 30 ns time constant
    # after power-up and set the lock time, so each switch device is one 2 um unit.
    base = Sizes(
        ring_n=ring_n, ring_p=ring_p, latch_n=latch_n, latch_p=latch_p,
        injector_n=replica_n, injector_p=replica_p, replica_n=replica_n, replica_p=replica_p,
        replica_feed=mirror, replica_sink=replica_n, return_n=replica_n, return_p=mirror,
        reference=mirror, dac_base=fet(16, MIRROR_LENGTH), dac_unit=fet(1, MIRROR_LENGTH),
        trim_inverter_n=Fet(NFET_MIN_WIDTH, 0.15), trim_inverter_p=small_p,
        switch_n=fet(1, 0.15), switch_p=fet(1, ring_p.l), pullup=small_p,
        buffer_first_n=first_n, buffer_first_p=first_p, buffer_second_n=second_n, buffer_second_p=second_p,
        coupling_cap_side=10.0, bias_resistor_length=20.0, buffer_cap_side=5.0,
        buffer_resistor_length=BUFFER_RESISTOR_LENGTH,
        trim_bits=spec.trim_bits)

    # injectors: the fewest units that reach the target at the weaker amplitude, while the
    # stronger one stays within the Adler-type limit and the core current within budget
    weak, strong = min(spec.injection_amplitudes), max(spec.injection_amplitudes)
    target = spec.locking_range * DESIGN_MARGIN
    chosen = None
    for count in range(1, MOST_INJECTOR_UNITS + 1):
        trial = injector_pair(spec, base, count, tables)
        centred = {amplitude: replace(trial, dac_base=Fet(needed_width(spec, trial, "tt", amplitude, WIRING, tables),
                                                          MIRROR_LENGTH))
                   for amplitude in (weak, strong)}
        try:
            reach = predict_lock(spec, centred[weak], "tt", weak, WIRING, tables).range
            predict_lock(spec, centred[strong], "tt", strong, WIRING, tables)
        except injection.InjectionTooStrong:
            notes.append(f"{count} NMOS injector units would drive the ring past the Adler-type limit at "
                         f"{strong:g} V, so {count - 1} are kept")
            break
        core = operate(spec, centred[strong], "tt", 0, strong, WIRING, tables).core
        if core > spec.core_current_budget:
            if chosen is None:
                raise SizingError("targets.core_current_budget",
                                  f"{spec.core_current_budget * 1e6:g} uA is below the {core * 1e6:.0f} uA that "
                                  f"{spec.output_frequency / 1e6:g} MHz needs at tt and {strong:g} V")
            notes.append(f"{count} NMOS injector units would draw {core * 1e6:.0f} uA at tt and {strong:g} V, "
                         f"so {count - 1} are kept")
            break
        chosen = trial
        if reach >= target:
            break
    if chosen is None:
        raise SizingError("injection.amplitudes", f"{strong:g} V drives even the smallest injector past Iso")
    reach = predict_lock(spec, replace(chosen, dac_base=Fet(needed_width(spec, chosen, "tt", weak, WIRING, tables),
                                                            MIRROR_LENGTH)), "tt", weak, WIRING, tables,
                         ).range
    if reach < target:
        notes.append(f"the model gives {100 * reach:.1f}% at tt and {weak:g} V, short of the "
                     f"{100 * target:.1f}% aimed at")

    # DAC: the eight codes cover every corner at both amplitudes, and every step stays within
    # STEP_SHARE of the smallest locking range. A wider unit on the same base widens the
    # first step, a binary DAC's widest, and draws more at the top code, so each base is
    # tried with the least unit that covers. The trials go by the top code's width, which
    # sets its current at tt.
    needed = {(corner, amplitude): needed_width(spec, chosen, corner, amplitude, WIRING, tables)
              for corner, _, _ in CORNERS for amplitude in spec.injection_amplitudes}
    low, high = min(needed.values()), max(needed.values())
    steps = 2 ** spec.trim_bits - 1
    trials = sorted(((base_units, max(1, math.ceil((high - base_units * UNIT) / steps / UNIT)))
                     for base_units in range(1, math.floor(low / UNIT) + 1)),
                    key=lambda pair: (pair[0] + steps * pair[1], -pair[0]))
    # A trial is judged first at tt and the weaker amplitude alone, an eighteenth of the full
    # rule's points. One that fails there fails at all nine corners, whose smallest range is no
    # wider than tt's. The widest base has the narrowest first step, so when it fails at tt no
    # trial holds and the search is skipped, which keeps a build to a few seconds.
    def holds_at_tt(trial):
        frequencies, ranges = trim_figures(spec, trial, tables, ("tt",), (weak,))
        return step_rule(frequencies, ranges, ("tt",), (weak,))

    def dac(base_units, unit):
        return replace(chosen, dac_base=fet(base_units, MIRROR_LENGTH), dac_unit=fet(unit, MIRROR_LENGTH))

    sizes = None
    if trials and holds_at_tt(dac(*max(trials))).holds:
        for base_units, unit in trials:
            trial = dac(base_units, unit)
            if holds_at_tt(trial).holds and trim_steps(spec, trial, tables).holds:
                sizes = trial
                break

    # None holds: the widest base that covers, whose steps come nearest the rule. A span
    # centred on the widths needed left a gap between codes 0 and 1 at ff, -20 C and 100 mV
    # on the extracted block, where no code locked.
    if sizes is None:
        sizes = dac(*max(trials))
        judged = holds_at_tt(sizes)
        worst = judged.worst
        notes.append(f"no base and unit of whole {UNIT:g} um units that cover every corner keep each trim step "
                     f"within {100 * STEP_SHARE:.0f}% of the smallest locking range at {weak:g} V, and at tt this "
                     f"DAC steps by {100 * worst.fraction:.1f}% from code {worst.code} to {worst.code + 1} "
                     f"against a tt range of {100 * judged.ranges['tt']:.2f}%")
    top = operate(spec, sizes, "tt", steps, strong, WIRING, tables).core
    if top > TOP_CODE_CURRENT:
        notes.append(f"the top code draws {top * 1e6:.0f} uA at tt and {strong:g} V, above the plan's "
                     f"{TOP_CODE_CURRENT * 1e6:.0f} uA")
    return Sized(sizes, {f"{corner}@{amplitude:g}": value for (corner, amplitude), value in needed.items()},
                 notes)


def predict_lock(spec: Spec, sizes: Sizes, corner: str, amplitude: float, wiring: dict, tables,
                 code: int = 0) -> Lock:
    """Locking range and lock time at one code."""
    operating = operate(spec, sizes, corner, code, amplitude, wiring, tables)
    return lock(spec, sizes, corner, amplitude, operating.vr, operating, wiring, tables)


# Footprint of each kind of device in um2, with its contacts and spacing, and the share
# of the block's outline that devices fill. A transistor's m copies are drawn as fingers
# that share their diffusion. The share is set from the layout of the sizer's first
# design (doc/sizer.md).
def footprint(device) -> float:
    params = device.params
    if device.is_fet:
        return (params["w"] + 1.3) * (params["m"] * (params["l"] + 0.3) + 1.5)
    if "w" in params:
        return (params["w"] + 1.5) * (params["l"] + 1.5)
    return (params["l"] + 2.0) * 1.5


FILL = 0.181


def area(sizes: Sizes) -> float:
    from cedil.circuit import devices

    return sum(footprint(device) for device in devices(sizes)) / FILL


def closest(frequencies: list, target: float) -> int:
    """Index of the frequency nearest the target, the lower index on a tie."""
    if not frequencies:
        raise ValueError("no frequencies to choose from")
    return min(range(len(frequencies)), key=lambda index: (abs(frequencies[index] - target), index))


def nearest_code(spec: Spec, sizes: Sizes, amplitude: float, wiring: dict, tables) -> tuple[int, list]:
    codes = [operate(spec, sizes, "tt", code, amplitude, wiring, tables) for code in range(2 ** spec.trim_bits)]
    return closest([point.frequency for point in codes], spec.output_frequency), codes


class TrimError(ValueError):
    """Trim figures that are missing or are not positive numbers."""


@dataclass(frozen=True)
class Step:
    corner: str
    amplitude: float  # V
    code: int  # the lower code of the pair
    fraction: float  # of the lower code's frequency


@dataclass
class TrimSteps:
    """Every step between adjacent codes, and each corner's locking range at the weaker amplitude."""

    steps: list
    ranges: dict  # corner: fraction of the centre

    @property
    def worst(self) -> Step:
        return max(self.steps, key=lambda step: step.fraction)

    @property
    def narrowest(self) -> str:
        """The corner of the smallest locking range."""
        return min(self.ranges, key=self.ranges.get)

    @property
    def limit(self) -> float:
        return STEP_SHARE * self.ranges[self.narrowest]

    @property
    def holds(self) -> bool:
        return self.worst.fraction <= self.limit

    def worst_at(self, corner: str) -> Step:
        return max((step for step in self.steps if step.corner == corner), key=lambda step: step.fraction)


def positive_number(value) -> bool:
    return isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def step_rule(frequencies: dict, ranges: dict, corners: tuple, amplitudes: tuple) -> TrimSteps:
    """The trim's steps from the centre frequency at each code, keyed by corner and amplitude,
    against each corner's locking range. A figure that is missing or is not a positive
    number stops the judgement."""
    if not corners or not amplitudes:
        raise TrimError("no corners or amplitudes to judge")
    steps = []
    for corner in corners:
        if not positive_number(ranges.get(corner)):
            raise TrimError(f"the locking range at {corner} is {ranges.get(corner)!r}, not a positive number")
        for amplitude in amplitudes:
            centres = frequencies.get((corner, amplitude))
            if centres is None or len(centres) < 2:
                raise TrimError(f"no centre frequencies of two codes or more at {corner} and {amplitude:g} V")
            for code, centre in enumerate(centres):
                if not positive_number(centre):
                    raise TrimError(f"the centre at {corner}, {amplitude:g} V and code {code} is {centre!r}, "
                                    f"not a positive number")
            steps.extend(Step(corner, amplitude, code, (upper - lower) / lower)
                         for code, (lower, upper) in enumerate(zip(centres, centres[1:])))
    return TrimSteps(steps, {corner: ranges[corner] for corner in corners})


def trim_figures(spec: Spec, sizes: Sizes, tables, corners: tuple = CORNER_NAMES,
                 amplitudes: tuple = ()) -> tuple[dict, dict]:
    """The laid-out model's locked-state centre at each code, corner and amplitude, all of the
    specification's by default, and each corner's locking range at the weaker amplitude at
    the code nearest the output frequency."""
    weak = min(spec.injection_amplitudes)
    frequencies, ranges = {}, {}
    for corner in corners:
        for amplitude in amplitudes or spec.injection_amplitudes:
            points = [operate(spec, sizes, corner, code, amplitude, WIRING, tables)
                      for code in range(2 ** spec.trim_bits)]
            frequencies[corner, amplitude] = [point.frequency for point in points]
            if amplitude == weak:
                code = closest(frequencies[corner, amplitude], spec.output_frequency)
                ranges[corner] = lock(spec, sizes, corner, amplitude, points[code].vr, points[code], WIRING,
                                      tables).range
    return frequencies, ranges


def trim_steps(spec: Spec, sizes: Sizes, tables=gmid.TABLES) -> TrimSteps:
    """The step rule at the nine corners and every amplitude of the specification."""
    frequencies, ranges = trim_figures(spec, sizes, tables)
    return step_rule(frequencies, ranges, CORNER_NAMES, tuple(spec.injection_amplitudes))


def first_codes(sized: Sized) -> dict:
    """The code whose DAC width lies nearest the width that each corner and amplitude needs,
    where the trim search starts."""
    sizes = sized.sizes
    top = 2 ** sizes.trim_bits - 1
    codes = {}
    for key, needed in sized.needed_widths.items():
        corner, amplitude = key.split("@")
        steps = (needed - width(sizes.dac_base)) / width(sizes.dac_unit)
        codes.setdefault(corner, {})[amplitude] = min(top, max(0, round(steps)))
    return codes


def predictions(spec: Spec, sizes: Sizes, wiring: dict, tables=gmid.TABLES) -> dict:
    """The figures at tt that the prediction tests hold against ngspice."""
    free = [operate(spec, sizes, "tt", code, 0.0, wiring, tables) for code in range(2 ** spec.trim_bits)]
    figures = {"free_running_mhz": [round(point.frequency / 1e6, 2) for point in free],
               "free_running_vr": [round(point.vr, 4) for point in free],
               "amplitudes": {}}
    for amplitude in spec.injection_amplitudes:
        code, points = nearest_code(spec, sizes, amplitude, wiring, tables)
        # The schematic's lighter ring may pass the limit at the stronger amplitude, where the
        # sizer's laid-out block does not, and its figures are then the ceiling's.
        locked = lock(spec, sizes, "tt", amplitude, points[code].vr, points[code], wiring, tables, saturate=True)
        figures["amplitudes"][f"{amplitude:g}"] = {
            "locking_code": code,
            "centre_mhz": round(points[code].frequency / 1e6, 2),
            "core_ua_locking": round(points[code].core * 1e6, 2),
            "core_ua_top": round(points[-1].core * 1e6, 2),
            "injection_ratio": round(locked.ratio, 4),
            "lock_pct": round(100 * locked.range, 2),
            "tlock_ns": round(locked.time * 1e9, 2),
        }
    return figures


def record(spec: Spec, tables=gmid.TABLES) -> tuple[Sizes, dict]:
    """Sizes and predicted.json's contents for a specification."""
    sized = size(spec, tables)
    predicted = {
        "generator": "cedil/sizer.py, written by python3 -m cedil build",
        "block": spec.block,
        "corner": "tt",
        "schematic": predictions(spec, sized.sizes, NO_WIRING, tables),
        "laid_out": predictions(spec, sized.sizes, WIRING, tables),
        "first_codes": first_codes(sized),
        "area_um2": round(area(sized.sizes), 1),
        "dac_width_needed_um": {key: round(value, 2) for key, value in sized.needed_widths.items()},
        "notes": sized.notes,
    }
    return sized.sizes, predicted
