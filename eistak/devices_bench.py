import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from eistak import stimulus
from eistak.spice import SpiceError, bench_arguments, cpu_seconds, open_deck

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# PAIR AND STIMULUS
STAGE = 4
TRIM = 8                   # landing code of the first stage cell at tt, kept so that the tables compare
CLKA_AT = 0.2e-9
CLKB_AT = 3.2e-9           # both edges run free
TRAN_STOP = 6.5e-9         # p4 rises well before it at tt
MAX_STEP = 10e-12

# KIT MISMATCH
# The benches load libs.tech/combined/continuous. Its models_fet.spice draws
# the threshold of nfet_01v8 as a delvto of swx_vth times a geometry factor,
# and of pfet_01v8 as a bare matching constant over sqrt(W L). The constants
# are read from the models_global.spice that the header includes, and scaled
# by the header's mismatch_factor as the kit scales them.
MATCHING_NAMES = {"nfet": "sw_mm_vth0_sky130_fd_pr__nfet_01v8", "pfet": "sw_mm_vth0_sky130_fd_pr__pfet_01v8"}
MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}


class BenchError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float


@dataclass
class Unit:
    stage: str
    cell_name: str
    device: Device
    sigma: float
    source: str = ""
    shifts: dict = field(default_factory=dict)


def matching_constants(header):
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the header: {error}") from None
    found = re.findall(r"^\.include\s+(\S*models_global\.spice)", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError("the header includes no single models_global.spice, so the kit's mismatch formula is unknown")
    factor = re.search(r"\bmismatch_factor\s*=\s*([0-9.eE+-]+)", text)
    models = Path(found[0]).read_text()
    constants = {}
    for kind, name in MATCHING_NAMES.items():
        value = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", models)
        if not value:
            raise BenchError(f"{found[0]} holds no {name}")
        constants[kind] = float(value.group(1)) * (float(factor.group(1)) if factor else 1.0)
    return constants


def sigma_vth(constants, kind, width, length):
    """One sigma of the threshold in V, W and L in um."""
    area = width * length
    sigma = constants[kind] / math.sqrt(area)
    if kind == "nfet":
        sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / area + 0.999)
    return sigma


# NETLISTS
def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def device_of(line):
    words = line.split()
    model = next((word for word in words[1:] if word.lower() in MODELS), None)
    if model is None:
        return None
    nets = words[1:words.index(model)]
    if len(nets) != 4:
        raise BenchError(f"unparsed device line {line!r}")
    values = parameters(words)
    try:
        width, length = float(values["w"]), float(values["l"])
    except (KeyError, ValueError):
        raise BenchError(f"no W or L in {line!r}") from None
    multiplier = float(values.get("m", values.get("mult", 1)))
    return Device(words[0], MODELS[model.lower()], *(net.lower() for net in nets), width * multiplier, length)


def subckt_block(lines, name):
    starts = [n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\b", line, re.IGNORECASE)]
    ends = [n for n, line in enumerate(lines) if re.match(r"\.ends\b", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise BenchError(f"no single subcircuit {name}")
    end = min(n for n in ends if n > starts[0])
    if any(line.startswith("+") for line in lines[starts[0]:end]):
        raise BenchError(f"{name} has continued lines")
    return starts[0], end


def cell_devices():
    lines = (ROOT / "cells/tdc_latch_n.spice").read_text().splitlines()
    start, end = subckt_block(lines, "tdc_latch_n")
    ports = lines[start].split()[2:]
    devices = [device_of(line.split(";")[0]) for line in lines[start + 1:end] if line[:1].lower() == "x"]
    return ports, [device for device in devices if device]


def stage_nets(instance, ports):
    """Port nets of a stage of tdc_lines, and the prefix of its inner nets in the flat extraction."""
    lines = (ROOT / "cells/tdc_lines.spice").read_text().splitlines()
    words = next((line.split() for line in lines if line.split()[:1] == [instance.upper()]), None)
    if words is None:
        raise BenchError(f"cells/tdc_lines.spice has no {instance.upper()}")
    return dict(zip(ports, (word.lower() for word in words[1:1 + len(ports)]))), f"{instance.lower()}_"


def find_units(extracted, instance, constants):
    """Every extracted device of one stage, matched to the cell's devices by its connections."""
    ports, devices = cell_devices()
    mapping, prefix = stage_nets(instance, ports)

    def net(name):
        return mapping.get(name, prefix + name)

    # Parallel units of one device (XMN3A, XMN3B, ...) share their nets, so
    # they are matched as one group and named by the device without its letter.
    groups = {}
    for cell in devices:
        key = (cell.kind, net(cell.gate), net(cell.bulk), tuple(sorted((net(cell.drain), net(cell.source)))))
        groups.setdefault(key, []).append(cell)
    units = []
    for (kind, gate, bulk, ends), cells in groups.items():
        cell = cells[0]
        name = cell.name if len(cells) == 1 else cell.name.rstrip("ABCDEFGHIJKLMNOPQRSTUVWXYZ")
        width = sum(member.width for member in cells)
        matched = [device for device in extracted
                   if device.kind == kind and device.gate == gate and device.bulk == bulk
                   and tuple(sorted((device.drain, device.source))) == ends]
        if not matched or any(abs(device.length - cell.length) > 1e-6 for device in matched) \
                or any(abs(member.length - cell.length) > 1e-6 for member in cells) \
                or abs(sum(device.width for device in matched) - width) > 1e-6:
            raise BenchError(f"{instance.upper()} {name}: the extraction holds "
                             f"{[device.name for device in matched]} on its nets, not W={width:g} L={cell.length:g}")
        units += [Unit(instance[1:].upper(), name[1:], device, sigma_vth(constants, device.kind, device.width, device.length))
                  for device in matched]
    return units


def perturbed_netlist(text, units):
    """The extraction with a DC source, at 0 V, in series with the gate of every unit.

    The source moves the threshold without touching delvto, which the kit's
    subcircuit already sets from its own expression."""
    lines = text.splitlines()
    start, end = subckt_block(lines, "tdc_lines")
    by_name = {unit.device.name.lower(): unit for unit in units}
    sources = []
    for n in range(start + 1, end):
        words = lines[n].split()
        unit = by_name.get(words[0].lower()) if words else None
        if unit is None:
            continue
        label = f"{unit.stage}_{unit.cell_name}_{unit.device.name}".lower()
        words[2] = f"gate_{label}"
        lines[n] = " ".join(words)
        sources.append(f"Vvth_{label} gate_{label} {unit.device.gate} dc 0")
        unit.source = f"v.xtop.xlines.vvth_{label}"
    if len(sources) != len(units):
        raise BenchError("a device of the pair was not found in the extraction")
    return "\n".join(lines[:end] + sources + lines[end:]) + "\n"


def deck_text(environment, netlist, vdd):
    pdk = environment.get("PDK_ROOT", "/opt/pdk")
    lines = ["Eistak device table bench",
             f".include {environment['SIGNOFF_HEADER']}",
             f".include {netlist}",
             f".include {pdk}/{STANDARD_CELLS}",
             f".include {ROOT}/benches/converter.inc",
             f".include {ROOT}/benches/therm_load.inc",
             "vdd vdd 0 {vdd}"]
    lines += [f"Vtrim{bit} trim{bit} 0 dc {vdd * (TRIM >> bit & 1)}" for bit in range(4)]
    lines += [f"Vclka clka_source 0 pwl(0 0 {CLKA_AT:.4e} 0 {CLKA_AT + stimulus.EDGE:.4e} {vdd})",
              f"Vclkb clkb_source 0 pwl(0 0 {CLKB_AT:.4e} 0 {CLKB_AT + stimulus.EDGE:.4e} {vdd})",
              ".end"]
    return "\n".join(lines) + "\n"


# RUNS
NODES = {"s3": "xtop.s3", "s4": "xtop.s4", "p3": "xtop.xlines.p3", "p4": "xtop.xlines.p4"}


def rising(time, wave, level):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if len(index) != 1:
        raise BenchError(f"{len(index)} rising crossings where one was expected")
    n = index[0]
    return time[n] + (level - wave[n]) * (time[n + 1] - time[n]) / (wave[n + 1] - wave[n])


class Pair:
    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.runs = 0
        session.command("save " + " ".join(f"v({node})" for node in NODES.values()))

    def delays(self, max_step=MAX_STEP):
        """tau1 and tau2 in ps from one free conversion."""
        self.session.command(f"tran 1p {TRAN_STOP:.4e} 0 {max_step:.4e}")
        self.runs += 1
        time = self.session.vector("time")
        edges = {}
        for name, node in NODES.items():
            try:
                edges[name] = rising(time, self.session.vector(f"v({node})"), self.vdd / 2)
            except BenchError as error:
                raise BenchError(f"v({node}): {error}") from None
        self.session.command("destroy all")
        return (edges["s4"] - edges["s3"]) * 1e12, (edges["p4"] - edges["p3"]) * 1e12

    def shift(self, source, step, max_step=MAX_STEP):
        """Half the change of tau1 and tau2 from -step to +step on one gate source."""
        results = []
        for value in (step, -step):
            self.session.command(f"alter {source} dc = {value:.6e}")
            results.append(self.delays(max_step))
        self.session.command(f"alter {source} dc = 0")
        return tuple((plus - minus) / 2 for plus, minus in zip(*results))


def weaker(unit):
    """Gate step that raises the threshold magnitude by one sigma."""
    return -unit.sigma if unit.device.kind == "nfet" else unit.sigma


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def run(folder, environment, vdd):
    start = cpu_seconds()
    constants = matching_constants(environment["SIGNOFF_HEADER"])
    text = Path(environment["SIGNOFF_NETLIST"]).read_text()
    lines = text.splitlines()
    first, end = subckt_block(lines, "tdc_lines")
    extracted = [device for device in map(device_of, lines[first + 1:end]) if device]
    units = find_units(extracted, f"xs{STAGE}", constants) + find_units(extracted, f"xp{STAGE}", constants)

    print(f"matching constants: nfet {constants['nfet'] * 1e3:.3f} mV um, pfet {constants['pfet'] * 1e3:.3f} mV um")
    print("device map, cell device: extracted device (drain gate source bulk) W L sigma")
    for unit in units:
        device = unit.device
        print(f"  {unit.stage} {unit.cell_name}: {device.name} ({device.drain} {device.gate} {device.source} "
              f"{device.bulk}) W={device.width:g} L={device.length:g} {unit.sigma * 1e3:.2f} mV")

    netlist = folder / "devices_netlist.spice"
    netlist.write_text(perturbed_netlist(text, units))
    session = open_deck(folder, "devices.sp", deck_text(environment, netlist, vdd), ROOT)
    pair = Pair(session, vdd)

    # reference
    tau1, tau2 = pair.delays()
    print(f"reference: tau1 {tau1:.3f} ps, tau2 {tau2:.3f} ps")

    # one device at a time
    for unit in units:
        unit.shifts = dict(zip(("tau1", "tau2"), pair.shift(unit.source, weaker(unit))))
        unit.shifts["pair"] = unit.shifts["tau1"] - unit.shifts["tau2"]
        print(f"  {unit.stage} {unit.cell_name} {unit.device.name}: tau1 {unit.shifts['tau1']:+.3f} ps, "
              f"tau2 {unit.shifts['tau2']:+.3f} ps, pair {unit.shifts['pair']:+.3f} ps")

    # largest term again at half the step
    largest = max(units, key=lambda unit: abs(unit.shifts["pair"]))
    fine = pair.shift(largest.source, weaker(largest), MAX_STEP / 2)
    check = fine[0] - fine[1] - largest.shifts["pair"]
    print(f"step check: {largest.stage} {largest.cell_name} at {MAX_STEP / 2 * 1e12:g} ps maximum step moves the pair "
          f"by {fine[0] - fine[1]:+.3f} ps, against {largest.shifts['pair']:+.3f} ps at {MAX_STEP * 1e12:g} ps")
    session.close()

    # devices of the cell, units in power
    rows = {}
    for unit in units:
        rows.setdefault((unit.stage, unit.cell_name), []).append(unit)
    print("table: device W L sigma_mV tau1_ps tau2_ps pair_ps (a device of several units: W of a unit, "
          "its own sigma, the units' shifts in power with the sign of their sum)")
    table = []
    for (stage, name), group in rows.items():
        shifts = {}
        for key in ("tau1", "tau2", "pair"):
            values = [unit.shifts[key] for unit in group]
            shifts[key] = math.copysign(rss(values), sum(values))
        device = group[0].device
        table.append((stage, name, shifts))
        print(f"row {stage} {name} {device.width:g} {device.length:g} {group[0].sigma * 1e3:.2f} "
              f"{shifts['tau1']:+.3f} {shifts['tau2']:+.3f} {shifts['pair']:+.3f}"
              + (f" ({len(group)} units)" if len(group) > 1 else ""))
    (folder / "devices.csv").write_text(
        "stage,device,extracted,w_um,l_um,sigma_mv,tau1_ps,tau2_ps,pair_ps\n"
        + "".join(f"{unit.stage},{unit.cell_name},{unit.device.name},{unit.device.width:g},{unit.device.length:g},"
                  f"{unit.sigma * 1e3:.3f},{unit.shifts['tau1']:.4f},{unit.shifts['tau2']:.4f},"
                  f"{unit.shifts['pair']:.4f}\n" for unit in units))

    figures = {"pair_sigma_ps": rss(unit.shifts["pair"] for unit in units),
               "tau1_sigma_ps": rss(unit.shifts["tau1"] for unit in units),
               "tau2_sigma_ps": rss(unit.shifts["tau2"] for unit in units),
               "tau1_ps": tau1, "tau2_ps": tau2, "lsb_ps": tau1 - tau2, "step_check_ps": check}
    for stage, name, shifts in sorted(table, key=lambda row: -abs(row[2]["pair"]))[:3]:
        figures[f"pair_{stage.lower()}_{name.lower()}_ps"] = abs(shifts["pair"])
    figures["transients"] = pair.runs
    figures["cpu_s"] = cpu_seconds() - start
    return figures


def main(argv=None):
    folder, vdd, environment = bench_arguments("python3 -m eistak.devices_bench", argv)
    try:
        figures = run(folder, environment, vdd)
    except (BenchError, SpiceError, OSError) as error:
        print(f"eistak.devices_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
