import itertools
import re
from pathlib import Path

import pytest

CELL = (Path(__file__).resolve().parents[1] / "cells" / "fa.sp").read_text()


def devices(name, text=CELL):
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise KeyError(name)
    return [line.split() for line in match.group(2).splitlines() if line.startswith("N")]


def output(name, inputs, text=CELL):
    """1 or 0 as y reaches vdd or vss through the devices that are on; reaching both or neither fails."""
    levels = dict(inputs, vdd=1, vss=0)
    on = [(d[1], d[3]) for d in devices(name, text) if levels[d[2]] == (1 if "nmos" in d[5] else 0)]

    def reached(rail):
        seen, todo = {rail}, [rail]
        while todo:
            node = todo.pop()
            for a, b in on:
                for here, there in ((a, b), (b, a)):
                    if here == node and there not in seen:
                        seen.add(there)
                        todo.append(there)
        return "y" in seen

    up, down = reached("vdd"), reached("vss")
    if up == down:
        raise AssertionError(f"{name} {inputs}: y reaches {'both rails' if up else 'neither rail'}")
    return int(up)


def majority(a, b, c):
    return int(a + b + c >= 2)


def test_carry_gate():
    for a1, b1, a0, b0 in itertools.product((0, 1), repeat=4):
        assert output("fa_carry2", dict(a1=a1, b1=b1, a0=a0, b0=b0)) == 1 - majority(a1, b1, a0 & b0)


def test_xor_with_enable():
    for a, b, en in itertools.product((0, 1), repeat=3):
        assert output("fa_xoren", dict(a=a, ab=1 - a, b=b, bb=1 - b, en=en)) == 1 - (en & (a ^ b))


def test_majority_with_enable():
    for a, b, c, en in itertools.product((0, 1), repeat=4):
        assert output("fa_majen", dict(a=a, b=b, c=c, en=en)) == 1 - (en & majority(a, b, c))


def accumulate(x, w, rs=1):
    """The flop inputs of cells/fa.sp's low accumulator; the flops store their input's inverse."""
    f = [(x >> bit) & 1 for bit in range(3)]
    w = [(w >> bit) & 1 for bit in range(3)]
    c1b = 1 - (f[0] & w[0])
    c2b = output("fa_carry2", dict(a1=f[1], b1=w[1], a0=f[0], b0=w[0]))
    t1, t2 = f[1] ^ w[1], f[2] ^ w[2]
    df0 = output("fa_xoren", dict(a=w[0], ab=1 - w[0], b=f[0], bb=1 - f[0], en=rs))
    df1 = output("fa_xoren", dict(a=t1, ab=1 - t1, b=1 - c1b, bb=c1b, en=rs))
    df2 = output("fa_xoren", dict(a=t2, ab=1 - t2, b=1 - c2b, bb=c2b, en=rs))
    dcy = output("fa_majen", dict(a=f[2], b=w[2], c=1 - c2b, en=rs))
    return (1 - df0) + 2 * (1 - df1) + 4 * (1 - df2) + 8 * (1 - dcy)


def test_wired_accumulator_adds_and_resets():
    # the wiring that accumulate() reads must still be the cell's
    for line in ("Xc1b f0 w0 c1b vdd vss fa_nand2", "Xc2b f1 w1 f0 w0 c2b vdd vss fa_carry2",
                 "Xdf0 w0 w0b f0 x0b rs df0 vdd vss fa_xoren", "Xdf1 t1 t1b c1 c1b rs df1 vdd vss fa_xoren",
                 "Xdf2 t2 t2b c2 c2b rs df2 vdd vss fa_xoren", "Xdcy f2 w2 c2 rs dcy vdd vss fa_majen"):
        assert line in CELL
    for x, w in itertools.product(range(8), repeat=2):
        assert accumulate(x, w) == x + w
        assert accumulate(x, w, rs=0) == 0


def test_gate_that_shorts_or_floats_fails():
    shorted = CELL.replace("N10 y en vdd vdd pmos_rvt l=20n nfin=1  $ pulls up in reset only",
                           "N10 y en vdd vdd nmos_rvt l=20n nfin=1  $ pulls up in reset only", 1)
    # an n device in the reset pull-up floats y in reset and fights the pull-down when running
    with pytest.raises(AssertionError, match="neither rail"):
        for a, b, en in itertools.product((0, 1), repeat=3):
            output("fa_xoren", dict(a=a, ab=1 - a, b=b, bb=1 - b, en=en), shorted)
    with pytest.raises(KeyError):
        devices("fa_missing")
