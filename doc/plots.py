"""Datasheet curves from the records of a sign-off run and of a stage-bench run."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from eistak import frames, measure, stimulus  # noqa: E402

CORNERS = ("tt", "ss", "ff")
SIZE = (5.0, 3.2)


def label(axes, xlabel, ylabel, legend=0):
    if xlabel:
        axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    if legend:
        axes.legend(fontsize=legend)
    axes.grid(alpha=0.3)


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(out / name, dpi=110)
    plt.close(figure)


def linearity_of(folder):
    record = folder / "record.csv"
    if not record.is_file():
        raise SystemExit(f"plots: no record {record}")
    samples = measure.read_record(record)
    return samples, measure.linearity(measure.transitions(samples))


# TRANSFER CURVE AND LINEARITY AT TT
def transfer(run, out):
    samples, result = linearity_of(run / "spec" / "convert" / "tt")
    dt, code = zip(*sorted(samples))
    figure, (curve, error) = plt.subplots(1, 2, figsize=(8.0, 3.2))
    curve.step(dt, code, where="post")
    curve.set_title(f"LSB {result.lsb_ps:.2f} ps, offset {result.offset_ps:.1f} ps", fontsize=9)
    label(curve, "clkb after clka (ps)", "code")
    error.bar(np.arange(1, 8) - 0.15, result.dnl, width=0.3, label="DNL, codes 1 to 7")
    error.bar(np.arange(1, 9) + 0.15, result.inl, width=0.3, label="INL, transitions 1 to 8")
    error.axhline(0.6, color="grey", linestyle="--", linewidth=0.8)
    error.axhline(-0.6, color="grey", linestyle="--", linewidth=0.8)
    label(error, "code or transition", "LSB", legend=7)
    save(figure, out, "transfer_tt.png")


# LSB AGAINST TRIM CODE
def trim_curves(stage, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        log = stage / "spec" / "stage" / corner / "run.log"
        if not log.is_file():
            raise SystemExit(f"plots: no stage log {log}")
        points = [(int(code), float(lsb)) for code, lsb in
                  re.findall(r"^code (\d+): .*?lsb_ps (\S+)", log.read_text(), re.M)]
        if len(points) != 16:
            raise SystemExit(f"plots: {log} has {len(points)} trim codes, not 16")
        axes.plot(*zip(*points), marker="o", markersize=3, label=corner)
    axes.axhline(25, color="grey", linestyle="--", linewidth=0.8)
    label(axes, "trim code", "stage LSB tau1 - tau2 (ps)", legend=8)
    save(figure, out, "lsb_trim.png")


# CALIBRATION TRAJECTORY
def calibration(run, out):
    figure, (code_axis, bias_axis) = plt.subplots(2, 1, figsize=(5.0, 4.2), sharex=True)
    for corner in CORNERS:
        path = run / "spec" / "calibrate" / corner / "waves.txt"
        waves = frames.read_waves(path, required=tuple(frames.TRIM + ["done", "xtop.vbn2"]))
        vdd = float(np.max(waves["done"]))
        trim = sum((waves[name] > vdd / 2).astype(int) << bit for bit, name in enumerate(frames.TRIM))
        # The search only, from shortly before reset release
        time = (waves["time"] - stimulus.RESET_RELEASE) * 1e6
        shown = time > -0.5
        code_axis.step(time[shown], trim[shown], where="post", label=corner)
        bias_axis.plot(time[shown], waves["xtop.vbn2"][shown], label=corner)
    for frame in stimulus.calibration_frames():
        bias_axis.axvline((frame.start - stimulus.RESET_RELEASE) * 1e6, color="grey", linewidth=0.4)
    label(code_axis, None, "trim code", legend=8)
    label(bias_axis, "time after reset release (us)", "vbn2 (V)")
    save(figure, out, "calibration.png")


# INL OVER THE MISMATCH SAMPLES
def mismatch(run, out, samples):
    worst = []
    for seed in range(1, samples + 1):
        _, result = linearity_of(run / "spec" / "convert" / f"tt_sample_{seed}")
        worst.append((seed, result.worst_inl))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar(*zip(*worst))
    axes.set_xticks(range(1, samples + 1))
    axes.axhline(0.8, color="grey", linestyle="--", linewidth=0.8)
    label(axes, "mismatch sample", "worst endpoint INL (LSB)")
    save(figure, out, "inl_samples.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/eistak"), help="folder of a signoff run")
    parser.add_argument("--stage", type=Path, default=Path("build/signoff/eistak.sim.stage"), help="folder of the stage bench at tt, ss and ff")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)
    transfer(arguments.run, arguments.out)
    trim_curves(arguments.stage, arguments.out)
    calibration(arguments.run, arguments.out)
    mismatch(arguments.run, arguments.out, arguments.samples)
    return 0


if __name__ == "__main__":
    sys.exit(main())
