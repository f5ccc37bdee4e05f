#!/usr/bin/env python3
"""Macro benches: active, wake and read_access"""

import pathlib
import sys

# Find the kaoret package from the project's root
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from kaoret import macro_decks, spice


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in macro_decks.TITLES:
        sys.exit(f"macro: give one bench of {', '.join(macro_decks.TITLES)}")
    name = sys.argv[1]
    deck = getattr(macro_decks, name)()
    figures = spice.run(name, spice.deck(macro_decks.TITLES[name], deck), macro_decks.FIGURES[name], minutes=50)
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    spice.bench_main("macro", main)
