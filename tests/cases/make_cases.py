import sys
from pathlib import Path

LSB = 25
OFFSET = 3
SWEEP = range(-10, 261)  # 1 ps steps

# transition shifts in ps for T1..T8, chosen so that the fitted LSB stays 25 ps
UNEVEN = {
    "dnl_positive_first": (0, 0, -2, -5, 2, -2, 0, 0),
    "dnl_negative_first": (0, 0, 2, 5, -2, 2, 0, 0),
    "dnl_positive_last": (0, 2, -3, -7, 1, 0, 0, 0),
    "dnl_negative_last": (0, -2, 3, 7, -1, 0, 0, 0),
}


def staircase(sweep, shifts=(0,) * 8):
    starts = [OFFSET + LSB * k + shift for k, shift in zip(range(1, 9), shifts)]
    return [(dt, sum(dt >= start for start in starts)) for dt in sweep]


def swapped(samples):
    return [(-dt, code) for dt, code in samples]


def render(samples):
    return "dt_ps,code\n" + "".join(f"{dt:.1f},{code}\n" for dt, code in samples)


def cases():
    known = staircase(SWEEP)
    records = {
        "known_step": render(known),
        "known_step_swapped": render(swapped(known)),
        "truncated": render(staircase(range(-10, 181))),
    }

    spurious = [(dt, 6 if dt == 10 else code) for dt, code in known]
    records["spurious_high"] = render(spurious)

    # Corrupt the interval field with a letter O, as seen in hand-edited records.
    records["garbled"] = render(known).replace("\n100.0,3\n", "\n1O0.0,3\n")

    for name, shifts in UNEVEN.items():
        records[name] = render(staircase(SWEEP, shifts))
    records["dnl_positive_last_swapped"] = render(swapped(staircase(SWEEP, UNEVEN["dnl_positive_last"])))
    return records


def write_cases(directory):
    for name, text in cases().items():
        (Path(directory) / f"{name}.csv").write_text(text)


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
