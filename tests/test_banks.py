import re
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = (ROOT / "layout" / "banks.tcl").read_text()
SCHEMATIC = (ROOT / "circuits" / "banks.sp").read_text()
TURNED = {"1p": "1n", "1n": "1p", "2p": "2n", "2n": "2p", "3p": "3n", "3n": "3p", "--": "--"}


def array_map():
    block = re.search(r"^set array \{\n(.*?)^\}", SCRIPT, re.MULTILINE | re.DOTALL).group(1)
    return [line.strip().strip("{}").split() for line in block.strip().splitlines()]


def unit_nets():
    pairs = re.search(r"^set unit_net \{(.*)\}", SCRIPT, re.MULTILINE).group(1).split()
    return dict(zip(pairs[::2], pairs[1::2]))


def test_the_map_is_square_and_odd():
    rows = array_map()
    assert len(rows) % 2 == 1
    assert all(len(row) == len(rows) for row in rows)


def test_each_net_has_as_many_units_as_the_schematic():
    drawn = Counter(unit_nets()[code] for row in array_map() for code in row if code != "--")
    units = Counter(line.split()[1] for line in SCHEMATIC.splitlines()
                    if line.startswith("x") and "cap_mim_m3_1" in line)
    assert drawn == units


def test_the_n_side_is_the_p_side_turned():
    rows = array_map()
    assert [[TURNED[code] for code in reversed(row)] for row in reversed(rows)] == rows


def test_every_group_has_its_centroid_on_the_centre():
    rows = array_map()
    half = len(rows) // 2
    sums = {}
    for y, row in enumerate(rows):
        for x, code in enumerate(row):
            sx, sy = sums.get(code, (0, 0))
            sums[code] = (sx + x - half, sy + y - half)
    assert all(total == (0, 0) for total in sums.values())
