import argparse
import sys
from pathlib import Path

from pulden.bench import powerdown, startup, supply, transfer
from pulden.bench.common import GENERATOR
from pulden.writers.files import replace_atomically

BENCHES = Path(__file__).resolve().parents[2] / "benches"

# Every generated deck by its file name in benches/, and the function that writes it
DECKS = {
    "transfer.sp": transfer.transfer_deck,
    "supply.sp": supply.supply_deck,
    "startup.sp": startup.startup_deck,
    "powerdown.sp": powerdown.powerdown_deck,
}


def write(folder=BENCHES):
    folder = Path(folder)
    for name, deck in DECKS.items():
        replace_atomically(folder / name, deck())
    return [folder / name for name in DECKS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", default=str(BENCHES))
    arguments = parser.parse_args(argv)
    for path in write(arguments.out):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
