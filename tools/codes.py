#!/usr/bin/env python3
"""The stored edge code of each rate, read from the reset values in rtl/lane_ctrl.sv."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "lane_ctrl.sv"
RATES = {"10G": "EDGE_10G_RESET", "5G": "EDGE_5G_RESET"}


class CodeError(ValueError):
    pass


def stored_codes(path=SOURCE):
    """Returns the codes as {"10G": "01011", "5G": "10001"}, each written en4 first and en0 last.

    That is the order of the Verilog literal 5'bxxxxx, whose leftmost digit is en[4]. A parameter
    that is missing, given twice, or not a 5-bit binary literal raises CodeError."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CodeError(f"cannot read {path}: {error}") from error
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)

    codes = {}
    for rate, name in RATES.items():
        found = re.findall(rf"\blocalparam\b[^;]*?\b{name}\s*=\s*([^;]*);", text)
        if not found:
            raise CodeError(f"{name} is not in {path}")
        if len(found) > 1:
            raise CodeError(f"{name} is given {len(found)} times in {path}")
        literal = found[0].strip()
        match = re.fullmatch(r"5\s*'\s*[bB]\s*([01]{5})", literal)
        if not match:
            raise CodeError(f"{name} = {literal!r} in {path} is not a 5-bit binary literal")
        codes[rate] = match.group(1)
    return codes


def main(argv):
    if len(argv) != 2 or argv[1] not in RATES:
        print(f"usage: {argv[0]} {'|'.join(RATES)}", file=sys.stderr)
        return 2
    try:
        print(stored_codes()[argv[1]])
    except CodeError as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
