import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor

import numpy as np

# Block sweep of the delay-latch cell outside the converter: chains of seven
# stages with the balancing loads of the array, each biased by a diode chain
# fed from an ideal bench current. Used to weigh cell sizes over the crossings
# of the specified ranges and under mismatch; no row rests on it.

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
BASE = {"win": 0.84, "wen": 0.84, "wst": 2, "lst": 1, "wrst": 0.42, "wip": 0.84, "win1": 0.42,
        "nd": 20, "wd": 0.5, "np": 1, "lk": 1}
CROSSINGS = [("tt", 1.8, 27)] + [(p, v, t) for p in ("tt", "ss", "ff") for v in (1.7, 1.9) for t in (-20, 85)]
RATIOS = (1.0, 1.1, 1.2, 1.35, 1.5, 1.7, 2.0, 2.4)
TARGET_PS = 25.0


def header(process, vdd, temp, passives, mismatch=False, seed=11):
    res, cap, rescap = {"typical": ("nom", "nom", "res_typical__cap_typical"),
                        "high": ("high", "high", "res_high__cap_high"),
                        "low": ("low", "low", "res_low__cap_low")}[passives]
    return f"""* cell sweep
.param MC_MM_SWITCH={int(mismatch)}
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {KIT}/continuous/parameters_fet_{process}.spice
.include {KIT}/continuous/parameters_res_{res}.spice
.include {KIT}/continuous/parameters_cap_{cap}.spice
.include {KIT}/continuous/models_global.spice
.include {KIT}/continuous/models_fet.spice
.include {KIT}/corners/{process}.spice
.include {KIT}/rescap/{rescap}.spice
.option reltol=1e-4 seed={seed}
.temp {temp}
.param vdd={vdd}
"""


def device(name, drain, gate, source, bulk, kind, w, l):
    return (f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 W={w} L={l} "
            f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * w + 0.58:.4g} ps={2 * w + 0.58:.4g}\n")


def cell(p):
    text = ".subckt cell in en vbn q qn vdd vss\n"
    text += device("MN1", "qb", "in", "n1", "vss", "nfet", p["win"], p.get("lin", 0.15))
    text += device("MN2", "n1", "en", "n2", "vss", "nfet", p["wen"], p.get("len", 0.15))
    for unit in range(p["np"]):
        text += device(f"MN3_{unit}", "n2", "vbn", "vss", "vss", "nfet", p["wst"], p["lst"])
    text += device("MP1", "qb", "in", "vdd", "vdd", "pfet", p["wrst"], 0.15)
    text += device("MP2", "q", "qb", "vdd", "vdd", "pfet", p["wip"], p.get("linv", 0.15))
    text += device("MN4", "q", "qb", "vss", "vss", "nfet", p["win1"], p.get("linv", 0.15))
    text += device("MP3", "qn", "q", "vdd", "vdd", "pfet", 0.84, 0.15)
    text += device("MN5", "qn", "q", "vss", "vss", "nfet", 0.42, 0.15)
    text += device("MPK1", "kp", "vss", "vdd", "vdd", "pfet", 0.42, p["lk"])
    text += device("MPK2", "qb", "q", "kp", "vdd", "pfet", 0.42, 0.15)
    text += device("MNK1", "kn", "vdd", "vss", "vss", "nfet", 0.42, p["lk"])
    text += device("MNK2", "qb", "q", "kn", "vss", "nfet", 0.42, 0.15)
    text += "CWQB qb vss 0.5f\nCWQ q vss 0.5f\nCWQN qn vss 0.3f\nCWN2 n2 vss 0.2f\n.ends\n"
    return text


def chain(tag, p, current, stages=7):
    text = f"I{tag} vdd vb{tag} {current}u\n"
    node = f"vb{tag}"
    for unit in range(p["nd"]):
        below = "0" if unit == p["nd"] - 1 else f"d{tag}_{unit}"
        text += device(f"D{tag}_{unit}", node, f"vb{tag}", below, "0", "nfet", p["wd"], p["lst"])
        node = below
    text += f"Cvb{tag} vb{tag} 0 5f\n"
    text += device(f"I{tag}a", f"a{tag}", "in", "vdd", "vdd", "pfet", 0.84, 0.15)
    text += device(f"I{tag}b", f"a{tag}", "in", "0", "0", "nfet", 0.42, 0.15)
    text += device(f"I{tag}c", f"q{tag}_0", f"a{tag}", "vdd", "vdd", "pfet", 0.84, 0.15)
    text += device(f"I{tag}d", f"q{tag}_0", f"a{tag}", "0", "0", "nfet", 0.42, 0.15)
    for k in range(1, stages + 1):
        text += f"XC{tag}_{k} q{tag}_{k - 1} vdd vb{tag} q{tag}_{k} qn{tag}_{k} vdd 0 cell\n"
        text += device(f"LH{tag}_{k}n", "0", f"q{tag}_{k}", "0", "0", "nfet", 0.42, 0.15)
        text += device(f"LH{tag}_{k}p", "vdd", f"q{tag}_{k}", "vdd", "vdd", "pfet", 0.42, 0.15)
        text += device(f"LE{tag}_{k}", "0", f"qn{tag}_{k}", "0", "0", "nfet", p["wen"], 0.15)
        text += f"CWQN{tag}_{k} qn{tag}_{k} 0 0.8f\n"
    return text


def simulate(deck):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "sweep.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        return subprocess.run(["ngspice", "-b", path], capture_output=True, text=True).stdout


# FREE-RUNNING STAGE DELAY AGAINST BIAS CURRENT
def delays(p, process, vdd, temp, currents):
    passives = {"ss": "high", "ff": "low"}.get(process, "typical")
    deck = header(process, vdd, temp, passives) + cell(p)
    deck += "Vdd vdd 0 {vdd}\nVin in 0 pwl(0 0 2n 0 2.05n {vdd} 8n {vdd} 8.05n 0)\n"
    for index, current in enumerate(currents):
        deck += chain(f"c{index}", p, current)
    deck += ".tran 5p 9n\n.control\nset num_threads=1\nrun\n"
    for index, current in enumerate(currents):
        deck += (f"meas tran d_{index} trig v(qc{index}_2) val={vdd / 2} rise=1 "
                 f"targ v(qc{index}_6) val={vdd / 2} rise=1\n")
        deck += f"echo tau {index} $&d_{index}\n"
    deck += "quit\n.endc\n.end\n"
    found = {int(m.group(1)): float(m.group(2)) * 1e12 / 4
             for m in re.finditer(r"^tau (\d+) (\S+)$", simulate(deck), re.M)}
    if len(found) != len(currents):
        return None
    return [found[index] for index in range(len(currents))]


def trim_sweep(p, start_current, workers):
    currents = [round(start_current * r, 4) for r in RATIOS]
    with ProcessPoolExecutor(workers) as pool:
        results = list(pool.map(delays, [p] * len(CROSSINGS), *zip(*CROSSINGS), [currents] * len(CROSSINGS)))
    needed = []
    for crossing, tau in zip(CROSSINGS, results):
        if tau is None:
            print(crossing, "a stage did not switch")
            continue
        tau = np.array(tau)
        slope, intercept = np.polyfit(1 / np.array(currents), tau, 1)
        lsb = tau[0] - tau
        ratio = float(np.interp(TARGET_PS, lsb, currents)) / start_current if lsb[-1] >= TARGET_PS else float("nan")
        needed.append(ratio - 1)
        print(crossing, f"tau1 {tau[0]:.0f} ps  t0 {intercept:.0f} ps  starved part {1 - intercept / tau[0]:.2f}  "
              f"I2/I1 for {TARGET_PS:g} ps: {ratio:.3f}")
    found = [x for x in needed if x == x]
    if found:
        print(f"I2/I1 - 1 from {min(found):.3f} to {max(found):.3f}, spread {max(found) / min(found):.2f}")


# STAGE MISMATCH
def mismatch(p, current, chains=6):
    deck = header("tt", 1.8, 27, "typical", mismatch=True) + cell(p)
    deck += "Vdd vdd 0 {vdd}\nVin in 0 pwl(0 0 2n 0 2.05n {vdd} 8n {vdd} 8.05n 0)\n"
    for index in range(chains):
        deck += chain(f"c{index}", p, current, stages=8)
    deck += ".tran 5p 9n\n.control\nset num_threads=1\nrun\n"
    for index in range(chains):
        for k in range(3, 9):
            deck += (f"meas tran d{index}_{k} trig v(qc{index}_{k - 1}) val=0.9 rise=1 "
                     f"targ v(qc{index}_{k}) val=0.9 rise=1\n")
        deck += f"echo T {index} " + " ".join(f"$&d{index}_{k}" for k in range(3, 9)) + "\n"
    deck += "quit\n.endc\n.end\n"
    rows = [[float(x) * 1e12 for x in m.group(2).split()]
            for m in re.finditer(r"^T (\d+) (.*)$", simulate(deck), re.M)]
    stage = np.array(rows)
    within = stage - stage.mean(axis=1, keepdims=True)
    sigma = np.sqrt((within ** 2).sum() / (stage.size - stage.shape[0]))
    print(f"stage delay {stage.mean():.1f} ps, sigma within a chain {sigma:.2f} ps over {stage.size} stages")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/sweep/cell_sweep.py")
    parser.add_argument("sweep", choices=["trim", "mismatch"])
    parser.add_argument("sizes", help='JSON of sizes that differ from today\'s cell, for example \'{"lk": 8}\'')
    parser.add_argument("current", type=float, help="start-line diode current in uA")
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)
    p = dict(BASE)
    p.update(json.loads(arguments.sizes))
    if arguments.sweep == "trim":
        trim_sweep(p, arguments.current, arguments.workers)
    else:
        mismatch(p, arguments.current)
    return 0


if __name__ == "__main__":
    sys.exit(main())
