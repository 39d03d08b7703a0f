"""The doubler's devices and their nets, drawn once for the schematic, the layout and the benches."""

from dataclasses import dataclass

from cedil.sizes import Fet, Sizes

PORTS = ("VDDC", "VDDO", "VSS", "INP", "INN", "IBIAS", "TRIM0", "TRIM1", "TRIM2", "LOP", "LON")

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
MIM = "cap_mim_m3_1"
POLY_RESISTOR = "res_high_po_0p35"
EXTRA_HIGH_RESISTOR = "res_xhigh_po_0p35"
RESISTORS = (POLY_RESISTOR, EXTRA_HIGH_RESISTOR)


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    pins: dict
    params: dict
    group: str
    role: str = ""

    @property
    def is_fet(self) -> bool:
        return self.model in (NFET, PFET)


def _nfet(name, d, g, s, size: Fet, group, role=""):
    return Device(name, NFET, {"d": d, "g": g, "s": s, "b": "VSS"}, _fet_params(size), group, role)


def _pfet(name, d, g, s, size: Fet, group, role=""):
    return Device(name, PFET, {"d": d, "g": g, "s": s, "b": "VDDC"}, _fet_params(size), group, role)


def _fet_params(size: Fet) -> dict:
    return {"w": size.w, "l": size.l, "m": size.m}


def _inverter(prefix, input_net, output_net, supply, n: Fet, p: Fet, group, role=""):
    return [
        _nfet(prefix + "N", output_net, input_net, "VSS", n, group, role),
        _pfet(prefix + "P", output_net, input_net, supply, p, group, role),
    ]


def devices(sizes: Sizes) -> list[Device]:
    parts: list[Device] = []

    # rings A and B, stage k driven by stage k-1
    for ring in "AB":
        for stage in (1, 2, 3):
            previous = f"{ring}{3 if stage == 1 else stage - 1}"
            parts += _inverter(f"M{ring}{stage}", previous, f"{ring}{stage}", "VR",
                               sizes.ring_n, sizes.ring_p, "ring", f"{ring}{stage}")

    # back-to-back latches between A_k and B_k
    for stage in (1, 2, 3):
        parts += _inverter(f"MLA{stage}", f"B{stage}", f"A{stage}", "VR",
                           sizes.latch_n, sizes.latch_p, "latch", f"{stage}")
        parts += _inverter(f"MLB{stage}", f"A{stage}", f"B{stage}", "VR",
                           sizes.latch_n, sizes.latch_p, "latch", f"{stage}")

    # injector pairs on A1 and B1
    parts += [
        _nfet("MIN5", "A1", "GN5", "VSS", sizes.injector_n, "injector", "left"),
        _nfet("MIN6", "A1", "GN6", "VSS", sizes.injector_n, "injector", "right"),
        _pfet("MIP7", "B1", "GP7", "VDDC", sizes.injector_p, "injector", "left"),
        _pfet("MIP8", "B1", "GP8", "VDDC", sizes.injector_p, "injector", "right"),
    ]

    # DC return legs, which hand back the injector pairs' DC so that neither ring is pulled off centre
    parts += [
        _pfet("MDCA", "A1", "IBIAS", "VDDC", sizes.return_p, "return", "A"),
        _nfet("MDCB", "B1", "VBN", "VSS", sizes.return_n, "return", "B"),
    ]

    # coupling capacitors, top plate on the gate
    side = {"w": sizes.coupling_cap_side, "l": sizes.coupling_cap_side}
    for name, gate, source in (("C5", "GN5", "INP"), ("C6", "GN6", "INN"),
                               ("C7", "GP7", "INP"), ("C8", "GP8", "INN")):
        parts.append(Device(name, MIM, {"c0": gate, "c1": source}, dict(side), "coupling"))

    # gate bias resistors from the replicas
    for name, bias, gate in (("R5", "VBN", "GN5"), ("R6", "VBN", "GN6"),
                             ("R7", "VBP", "GP7"), ("R8", "VBP", "GP8")):
        parts.append(Device(name, POLY_RESISTOR, {"p": bias, "m": gate, "b": "VSS"},
                            {"l": sizes.bias_resistor_length}, "bias"))

    # reference diode and replicas
    parts += [
        _pfet("MREF", "IBIAS", "IBIAS", "VDDC", sizes.reference, "reference"),
        _pfet("MFEED", "VBN", "IBIAS", "VDDC", sizes.replica_feed, "replica"),
        _nfet("MRN", "VBN", "VBN", "VSS", sizes.replica_n, "replica"),
        _nfet("MSINK", "VBP", "VBN", "VSS", sizes.replica_sink, "replica"),
        _pfet("MRP", "VBP", "VBP", "VDDC", sizes.replica_p, "replica"),
    ]

    # DAC legs, switched at the gate
    parts.append(_pfet("MD0", "VR", "IBIAS", "VDDC", sizes.dac_base, "dac", "base"))
    for bit in range(sizes.trim_bits):
        leg = Fet(sizes.dac_unit.w, sizes.dac_unit.l, sizes.dac_unit.m * 2 ** bit)
        gate, trim, trim_bar = f"G{bit}", f"TRIM{bit}", f"TB{bit}"
        parts.append(_pfet(f"MD{bit + 1}", "VR", gate, "VDDC", leg, "dac", f"bit{bit}"))
        parts += _inverter(f"MT{bit}", trim, trim_bar, "VDDC",
                           sizes.trim_inverter_n, sizes.trim_inverter_p, "trim", f"bit{bit}")
        parts += [
            _nfet(f"MS{bit}N", gate, trim, "IBIAS", sizes.switch_n, "trim", f"bit{bit}"),
            _pfet(f"MS{bit}P", gate, trim_bar, "IBIAS", sizes.switch_p, "trim", f"bit{bit}"),
            _pfet(f"MU{bit}", gate, trim, "VDDC", sizes.pullup, "trim", f"bit{bit}"),
        ]

    # output buffers on VDDO, the first inverter AC-coupled and biased at its own trip point
    for side_name, tap, output in (("A", "A3", "LOP"), ("B", "B3", "LON")):
        middle, gate = f"O{side_name}", f"X{side_name}"
        cap = {"w": sizes.buffer_cap_side, "l": sizes.buffer_cap_side}

        # The bottom plate stays on the ring. Turned round, its parasitic on XA cut the buffer's
        # swing so far that LOP stopped switching at sf, -20 C and 200 mV after extraction.
        parts.append(Device(f"CB{side_name}", MIM, {"c0": gate, "c1": tap}, cap, "buffer", side_name))
        parts.append(Device(f"RB{side_name}", EXTRA_HIGH_RESISTOR, {"p": middle, "m": gate, "b": "VSS"},
                            {"l": sizes.buffer_resistor_length}, "buffer", side_name))
        parts += _inverter(f"MBF{side_name}", gate, middle, "VDDO",
                           sizes.buffer_first_n, sizes.buffer_first_p, "buffer", side_name)
        parts += _inverter(f"MBS{side_name}", middle, output, "VDDO",
                           sizes.buffer_second_n, sizes.buffer_second_p, "buffer", side_name)
    return parts


def spice_line(device: Device) -> str:
    if device.is_fet:
        pins = " ".join(device.pins[p] for p in "dgsb")
        return (f"X{device.name} {pins} sky130_fd_pr__{device.model} W={device.params['w']} L={device.params['l']}"
                f" m={device.params['m']}")
    if device.model == MIM:
        return (f"X{device.name} {device.pins['c0']} {device.pins['c1']} sky130_fd_pr__{device.model}"
                f" W={device.params['w']} L={device.params['l']}")
    # xschem lists the resistor symbol's pins as M, P, B
    return (f"X{device.name} {device.pins['m']} {device.pins['p']} {device.pins['b']}"
            f" sky130_fd_pr__{device.model} L={device.params['l']}")
