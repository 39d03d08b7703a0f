"""The doubler's power-up transient: supplies ramped from zero, injection on, one trim code."""

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from cedil import ngspice
from cedil.benches import waveform

INPUT_FREQUENCY = 200e6
RAMP = 2e-9
LOAD = 35e-15
PROBES = ("lop", "lon", "xdut.a1", "xdut.b1", "xdut.vr", "xdut.vbn", "xdut.vbp")


@dataclass(frozen=True)
class Result:
    output_mhz: float
    core_ua: float
    vr: float
    vbn: float
    vbp: float
    lock: waveform.Lock
    antiphase: bool
    cpu_seconds: float
    ngspice_core_ua: float = float("nan")

    def figures(self) -> dict:
        return {
            "output_mhz": self.output_mhz,
            "core_ua": self.core_ua,
            "vr": self.vr,
            "vbn": self.vbn,
            "vbp": self.vbp,
            "locked": int(self.lock.locked and self.antiphase),
            "antiphase": int(self.antiphase),
            "even_drift": self.lock.even_drift,
            "odd_drift": self.lock.odd_drift,
            "alternation": self.lock.alternation,
            "cpu_seconds": self.cpu_seconds,
        }


def deck(netlist: Path, process: str, temp: float, code: int, vinj: float, stop: float, step: float) -> str:
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 pwl(0 0 {RAMP} {(code >> bit) & 1})" for bit in range(3))
    probes = " ".join(f"v({name})" for name in PROBES)
    return f"""* doubler power-up transient
{ngspice.header(process, temp)}.include {netlist.resolve()}
vddc vddc 0 pwl(0 0 {RAMP} 1.0)
vddo vddo 0 pwl(0 0 {RAMP} 1.0)
iref ibias 0 5u
{trims}
vinp inp 0 dc 0.5 sin(0.5 {vinj} {INPUT_FREQUENCY})
vinn inn 0 dc 0.5 sin(0.5 {-vinj} {INPUT_FREQUENCY})
cp lop 0 {LOAD}
cn lon 0 {LOAD}
xdut vddc vddo 0 inp inn ibias trim0 trim1 trim2 lop lon doubler
.control
tran {step} {stop}
wrdata waves.txt {probes} i(vddc)
meas tran supply_average avg i(vddc) from={stop - 50e-9} to={stop}
let finished = 1
print finished
.endc
.end
"""


def analyse(folder: Path, stop: float, cpu_seconds: float) -> Result:
    data = np.loadtxt(folder / "waves.txt")
    if data.ndim != 2 or data.shape[1] != 2 * (len(PROBES) + 1):
        raise waveform.WaveformError(f"{folder / 'waves.txt'}: unexpected columns {data.shape}")
    time = data[:, 0]
    lop, lon, a1, b1, vr, vbn, vbp, supply = (data[:, 2 * i + 1] for i in range(len(PROBES) + 1))

    # frequency over the last 50 ns, lock over the last 16 input periods
    input_period = 1 / INPUT_FREQUENCY
    output_edges = waveform.crossings(time, lop - lon, 0.0)
    recent = output_edges[output_edges >= stop - 50e-9]
    output_mhz = waveform.frequency(recent) / 1e6 if len(recent) >= 2 else 0.0
    lock = waveform.judge_lock(output_edges, input_period, stop - 16 * input_period, stop)

    tail = time >= stop - 50e-9
    ring_antiphase = waveform.rings_in_antiphase(time, a1, b1, stop - 16 * input_period, stop - 50e-9, stop)

    def mean(value):
        return float(np.trapezoid(value[tail], time[tail]) / (time[tail][-1] - time[tail][0]))

    return Result(
        output_mhz=output_mhz,
        core_ua=-1e6 * mean(supply),
        vr=mean(vr),
        vbn=mean(vbn),
        vbp=mean(vbp),
        lock=lock,
        antiphase=ring_antiphase,
        cpu_seconds=cpu_seconds,
    )


def run(netlist: Path, folder: Path, process="tt", temp=27.0, code=4, vinj=0.1,
        stop=200e-9, step=20e-12) -> Result:
    simulation = ngspice.run(deck(netlist, process, temp, code, vinj, stop, step), folder,
                             expect=("finished", "supply_average"))
    result = analyse(folder, stop, simulation.cpu_seconds)
    return replace(result, ngspice_core_ua=-1e6 * simulation.figures["supply_average"])
