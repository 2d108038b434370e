import sys
from pathlib import Path

from pulden.bench.common import DUT, deck_header, logic_levels, post_script, read_operating_point

OPERATING_POINT = "powerdown_op.dat"


def powerdown_deck():
    lines = deck_header("powerdown: supply current of vtc with EN low and every input at its sleep level")
    lines += [
        "* DEVICE UNDER TEST",
        "VVDD VDD 0 {vdd}",
        DUT,
        "VIN vin 0 0",
        "VEN en 0 0",
        "VSMP smp 0 0",
        "VSTART start 0 0",
        "",
        ".control",
        "* Every node goes to the file, so that the post script can find a logic node left",
        "* between the levels, where a latch may have settled metastable and draw current.",
        "op",
        "let off_na = -i(vvdd) * 1e9",
        f'echo "* powerdown operating point, written by benches/powerdown.sp" > {OPERATING_POINT}',
        f"print all >> {OPERATING_POINT}",
        "print off_na",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def powerdown(folder, corner=None):
    count, margin, _ = logic_levels(read_operating_point(Path(folder) / OPERATING_POINT))
    return {"logic_nodes": count, "logic_margin_v": margin}


if __name__ == "__main__":
    sys.exit(post_script("pulden.bench.powerdown", powerdown))
