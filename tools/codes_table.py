#!/usr/bin/env python3
"""The code sweep's table for doc/driver_codes.rst, from the sweep.txt that make codes writes."""
import sys
from pathlib import Path

LEGS = 5
REACH = 2
RULE = "====== ===== ======= ======= ======= ======= ======= ======= ======="
HEADER = ["Code   Rule  Rise    Fall    Swing   Share   Input   Share   Input",
          "             (ps)    (ps)    (mVppd) 100 ps  100 ps  200 ps  200 ps",
          "                                     (%)     (mV)    (%)     (mV)"]


def usable(code):
    """Whether every off leg of CODE (en4 first) lies within REACH segments of an on pre-driver."""
    if len(code) != LEGS or set(code) - {"0", "1"}:
        raise ValueError(f"not a {LEGS}-bit code: {code!r}")
    on = [leg for leg in range(LEGS) if code[LEGS - 1 - leg] == "1"]
    return bool(on) and all(min(abs(leg - other) for other in on) <= REACH for leg in range(LEGS))


def table(lines):
    rows = [RULE, *HEADER, RULE]
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split()
        code = fields[0]
        rule = "yes" if usable(code) else "no"
        if len(fields) < 8:
            rows.append(f"{code:<6} {rule:<5} no result")
            continue
        rise, fall, swing, share1, input1, share2, input2 = (float(value) for value in fields[1:8])
        rows.append(f"{code:<6} {rule:<5} {rise:<7.1f} {fall:<7.1f} {swing:<7.0f} {share1:<7.1f} "
                    f"{input1:<7.0f} {share2:<7.1f} {input2:<7.0f}".rstrip())
    rows.append(RULE)
    return "\n".join(rows)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: codes_table.py SWEEP_TXT")
    path = Path(sys.argv[1])
    if not path.is_file():
        sys.exit(f"codes_table: no sweep file at {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        sys.exit(f"codes_table: {path} has no codes")
    print(table(lines))


if __name__ == "__main__":
    main()
