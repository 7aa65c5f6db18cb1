import re
import sys
from pathlib import Path

from table import print_failures

# Writes doc/landing.md from the runs of `make landing`.
FIGURES = ("trim", "ones_at_landing", "ones_above", "faults")
HELD = re.compile(r"^trim (\d+) held: ones of the \d+ frames at \S+ ps\s+(.*)$")
FOLDER = re.compile(r"^tt_sample_(\d+)$")


def read_run(folder):
    """Figures and held readings of one sample, or the reason that there are none."""
    log = folder / "command.log"
    if not log.is_file():
        return None, "no command.log"
    text = log.read_text()
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    missing = [name for name in FIGURES if name not in figures and not (name == "ones_above" and figures.get("trim") == "15")]
    if missing:
        last = [line for line in text.splitlines() if line.strip()][-1:] or ["empty log"]
        return None, f"no {', '.join(missing)} ({last[0].strip()})"
    held = {int(code): readings.split() for code, readings in (HELD.match(line).groups()
                                                              for line in text.splitlines() if HELD.match(line))}
    return (figures, held), ""


def main(folder, summary):
    runs = {}
    for path in Path(folder).iterdir():
        match = FOLDER.match(path.name)
        if match and path.is_dir():
            runs[int(match.group(1))] = read_run(path)
    print("# Landing over the mismatch samples\n")
    print("Written by crossings/landing_samples.py from the runs of `make landing`: the landing")
    print("bench at tt over the 20 fixed-seed mismatch samples of the inl row (extraction of the")
    print("drawn line array, the other cells from their schematics, one run each). Each held")
    print("code runs three 150 ps calibration frames from its operating point, and the last")
    print("frame is judged: six or more ones at the landing code, five or fewer at the code")
    print("above it.\n")
    print("| sample | landing code | ones at the landing code, frames 1 to 3 | ones at the code above | faults |")
    print("|---|---|---|---|---|")
    failed = []
    for sample in sorted(runs):
        result, reason = runs[sample]
        if result is None:
            failed.append(f"sample {sample}: {reason}")
            print(f"| {sample} | failed | | | |")
            continue
        figures, held = result
        code = int(figures["trim"])
        above = " ".join(held.get(code + 1, [])) or "(top code)"
        print(f"| {sample} | {code} | {' '.join(held.get(code, []))} | {above} | {figures['faults']} |")
    missed = [sample for sample in sorted(runs) if runs[sample][0] and runs[sample][0][0]["faults"] != "0"]
    print()
    print(f"{len(runs)} samples were run, {len(failed)} failed to give figures, and "
          f"{len(missed)} landed off the settled frames"
          + (f" ({'sample' if len(missed) == 1 else 'samples'} {', '.join(map(str, missed))})." if missed else "."))
    print_failures(failed)
    lines = [line for line in Path(summary).read_text().splitlines() if line.startswith("landing ")] if Path(summary).is_file() else []
    if lines:
        print("\nSummary printed by signoff sim:\n")
        for line in lines:
            print(f"    {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
