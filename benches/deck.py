#!/usr/bin/env python3
"""Run a plain chain deck with every npn's thermal node started at ambient, and print its figures."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spice import ROOT, BenchError, ambient_start, environment, listing, simulate  # noqa: E402

from measure import devices  # noqa: E402

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def main():
    if len(sys.argv) not in (2, 3):
        raise BenchError("usage: deck.py DECK [FILE the deck writes for its post script]")
    deck = ROOT / sys.argv[1]
    env = environment()
    folder = Path(env["dir"])
    text = deck.read_text()

    # the deck's own includes are relative to the project
    text = re.sub(r"^\.include (?!/)(\S+)", lambda match: f".include {ROOT / match.group(1)}", text, flags=re.M)
    title, body = text.split("\n", 1)
    circuit, control = body.split(".control", 1)
    includes = f".include {env['header']}\n.include {env['netlist']}\n"

    npn, _ = listing(folder, includes, circuit, name=f"listing_{deck.stem}")
    output = simulate(folder, deck.stem,
                      f"{title}\n{includes}{circuit}{ambient_start(npn)}.control{control}")
    # a name printed more than once is a step of the deck (a measure in a loop), not a figure
    printed = [match.groups() for match in map(FIGURE.match, output.splitlines()) if match]
    names = [name for name, _ in printed]
    figures = [(name, value) for name, value in printed if names.count(name) == 1]
    if len(sys.argv) == 3:
        if not (folder / sys.argv[2]).is_file():
            raise BenchError(f"{deck.name} wrote no {sys.argv[2]}")
    elif not figures:
        raise BenchError(f"{deck.name} printed no figure")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, devices.ListingError) as error:
        print(f"deck bench failed: {error}", file=sys.stderr)
        sys.exit(1)
