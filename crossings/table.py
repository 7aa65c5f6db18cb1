import re
import sys
from pathlib import Path

# Writes doc/crossings.md from the summaries that crossings/run.sh saved.
FIGURES = {
    "stage": ["lsb_code0_ps", "lsb_code6_ps", "lsb_code15_ps", "step_min_ps", "step_max_ps", "tau1_ps", "tau2_ps"],
    "calibrate": ["trim", "settle_us"],
    "landing": ["landing_trim", "ones_at_landing", "ones_above", "landing_faults"],
}
# The landing bench prints its own trim and faults, which are renamed so that
# they stand beside the calibrate bench's trim.
RENAMED = {"landing": {"trim": "landing_trim", "faults": "landing_faults"}}
LINE = re.compile(r"^(stage|calibrate|landing) (\S+(?: temp=\S+)?(?: vdd=\S+)?): (.*)$")


def read(folder):
    table = {}
    failures = []
    for path in sorted(Path(folder).glob("*.txt")):
        for line in path.read_text().splitlines():
            match = LINE.match(line)
            if not match:
                continue
            bench, where, rest = match.groups()
            values = {RENAMED.get(bench, {}).get(name, name): value
                      for name, value in re.findall(r"(\w+)=([-\d.e+]+)", rest)}
            if not values:
                failures.append(f"{bench} at {where}: {rest}")
                continue
            table.setdefault(where.rstrip(":"), {}).update(
                {name: values[name] for name in FIGURES[bench] if name in values})
    return table, failures


def code_at_target(row, target=25.0):
    """Trim code where the stage LSB reaches the target, linear between the codes that the stage bench prints."""
    points = [(code, float(row[f"lsb_code{code}_ps"])) for code in (0, 6, 8, 15) if f"lsb_code{code}_ps" in row]
    for (low, low_lsb), (high, high_lsb) in zip(points, points[1:]):
        if low_lsb <= target <= high_lsb:
            return f"{low + (target - low_lsb) * (high - low) / (high_lsb - low_lsb):.1f}"
    return "outside 0 to 15" if len(points) == 4 else ""


def print_failures(failures):
    if failures:
        print("\nRuns that failed:\n")
        for failure in failures:
            print(f"- {failure}")


def main(folder):
    table, failures = read(folder)
    names = FIGURES["calibrate"] + FIGURES["landing"] + ["code at 25 ps"] + FIGURES["stage"]
    for row in table.values():
        row["code at 25 ps"] = code_at_target(row)
    print("# Crossings of the specified ranges\n")
    print("Written by crossings/table.py from the runs of `make crossings` (extraction of the drawn")
    print("line array, the other cells from their schematics; stage, calibrate and landing benches,")
    print("one run each). A blank cell is a figure that the run did not print.")
    print("The code at 25 ps is read off the stage LSB at codes 0, 6, 8 and 15, linear between them;")
    print("the trim code is the one that the FSM found in the calibrate run. The landing bench")
    print("calibrates again on the convert bench's circuit and then reads the last of three")
    print("150 ps calibration frames at its landing code and at the code above it.\n")
    print("| where | " + " | ".join(names) + " |")
    print("|---" * (len(names) + 1) + "|")
    for where in sorted(table):
        print(f"| {where} | " + " | ".join(table[where].get(name, "") for name in names) + " |")
    print_failures(failures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
