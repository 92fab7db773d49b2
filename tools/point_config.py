#!/usr/bin/env python3
"""signoff/lane.toml with one bench renamed, for a make target that runs that bench at one point."""
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class PointError(RuntimeError):
    pass


def renamed(name):
    return f"{name}_point"


def point_config(text, bench, minutes=None):
    """TEXT of a configuration with BENCH renamed, and its time limit set to MINUTES if given."""
    lines = text.splitlines(True)
    section, ours, found, timed = None, False, 0, False
    for number, line in enumerate(lines):
        if line.startswith("["):
            section, ours = line.strip(), False
        elif section == "[[bench]]" and re.fullmatch(rf'name = "{re.escape(bench)}"\s*', line):
            lines[number] = f'name = "{renamed(bench)}"\n'
            ours, found = True, found + 1
        elif ours and minutes is not None and re.match(r"minutes = ", line):
            lines[number] = f"minutes = {minutes}\n"
            timed = True
    if found != 1:
        raise PointError(f"the configuration has {found} benches named {bench!r}, not one")
    if minutes is not None and not timed:
        raise PointError(f"bench {bench!r} has no minutes line to set")
    copy = "".join(lines)
    try:
        names = [entry.get("name") for entry in tomllib.loads(copy).get("bench", [])]
    except tomllib.TOMLDecodeError as error:
        raise PointError(f"the copy does not parse: {error}") from None
    if renamed(bench) not in names or bench in names:
        raise PointError(f"bench {bench!r} was not renamed to {renamed(bench)!r} in the copy")
    return copy


def main(argv=None):
    parser = argparse.ArgumentParser(description="signoff/lane.toml with one bench renamed for a point run")
    parser.add_argument("bench")
    parser.add_argument("--minutes", type=int, help="the renamed bench's time limit")
    parser.add_argument("--config", default=str(ROOT / "signoff/lane.toml"))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = point_config(Path(args.config).read_text(), args.bench, args.minutes)
    except (OSError, PointError) as error:
        print(f"point_config: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
