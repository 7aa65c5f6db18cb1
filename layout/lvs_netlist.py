import sys
from pathlib import Path

# The schematic that LVS compares with the drawn array: each cell netlist
# without its WIRE LOAD ESTIMATE section, which the extraction replaces.


def strip(text):
    kept, skipping = [], False
    for line in text.splitlines():
        if line.startswith("* WIRE LOAD ESTIMATE"):
            skipping = True
            continue
        if skipping and (line.startswith(".ends") or (line.startswith("* ") and line[2:].isupper())):
            skipping = False
        if skipping and not line.startswith("*") and line.strip() and not line.upper().startswith("C"):
            raise SystemExit(f"lvs_netlist: a device other than a capacitor in a wire-load section: {line}")
        if not skipping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def main(folder, sources):
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    for source in sources:
        path = Path(source)
        (out / path.name).write_text(f"* Written by layout/lvs_netlist.py from {source}; do not edit.\n"
                                     + strip(path.read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2:]))
