from pathlib import Path

import numpy as np
import pytest

from ringphase import spice
from ringphase.netlist import Flattener, NetlistError, logical_lines, number, parse_netlist

CASES = Path(__file__).parent / "cases"
SMALL = (CASES / "netlist_small.sp").read_text()


def flatten(text, seed=20, sigvt1=0.015, name="pair", nodes=("a", "b", "vdd", "0")):
    flat = Flattener(text, sigvt1, seed)
    return flat, flat.instance("top", name, list(nodes))


def offsets(lines):
    return [float(line.split("delvtrand=")[1]) for line in lines if line.startswith("N")]


# PARSING

def test_logical_lines_join_continuations_and_drop_comments():
    lines = logical_lines("* title\nN1 a b c d pmos_rvt  $ note\n+ nfin=2\n\nR1 a 0 1k\n")
    assert lines == ["N1 a b c d pmos_rvt nfin=2", "R1 a 0 1k"]


def test_parse_netlist_ports_and_defaults():
    subckts = parse_netlist(SMALL)
    assert set(subckts) == {"inv", "pair"}
    ports, defaults, body = subckts["inv"]
    assert ports == ["a", "y", "vdd", "vss"]
    assert defaults == {"nf": "2"}
    assert len(body) == 3


def test_number_evaluates_substituted_expression():
    assert number("{(4)*2}") == 8.0
    with pytest.raises(NetlistError):
        number("{nf}")


# FLATTENING

def test_small_netlist_flattens_with_known_names_and_offsets():
    flat, lines = flatten(SMALL)
    assert lines == [
        "Ntop.1.N1 top.mid a vdd vdd pmos_rvt l=20n nfin={(1)} delvtrand=-0.005395",
        "Ntop.1.N2 top.mid a 0 0 nmos_rvt l=20n nfin={(1)} delvtrand=0.018055",
        "Ctop.1.C1 top.mid 0 {0.15f*cfac}",
        "Ntop.2.N1 b top.mid vdd vdd pmos_rvt l=20n nfin={(4)} delvtrand=0.010477",
        "Ntop.2.N2 b top.mid 0 0 nmos_rvt l=20n nfin={(4)} delvtrand=0.002379",
        "Ctop.2.C1 b 0 {0.15f*cfac}",
        "Rtop.R1 b 0 10k",
        "Xtop.Xk 0 vdd b top.kout INVx2_ASAP7_75t_R",
    ]
    assert flat.devices == 4


def test_same_seed_gives_same_offsets():
    assert offsets(flatten(SMALL, seed=20)[1]) == offsets(flatten(SMALL, seed=20)[1])


def test_other_seed_gives_other_offsets():
    first = offsets(flatten(SMALL, seed=20)[1])
    second = offsets(flatten(SMALL, seed=21)[1])
    assert all(a != b for a, b in zip(first, second))


def test_sigma_scales_as_one_over_root_fins():
    flat = Flattener(SMALL, 0.015, 7)
    spread = {}
    for fins in (1, 4):
        lines = []
        for k in range(1000):
            lines += flat.instance(f"i{fins}_{k}", "inv", ["a", "y", "vdd", "0"], {"nf": str(fins)})
        spread[fins] = np.std(offsets(lines))
    # 2000 samples a group put the sample sigma within about 1.6 % (one standard error)
    assert spread[1] == pytest.approx(0.015, rel=0.06)
    assert spread[4] == pytest.approx(0.0075, rel=0.06)


def test_project_adder_gives_every_device_one_offset():
    flat = Flattener(spice.local_cells_text(), 0.015, 20)
    nodes = [f"ph{k}" for k in range(8)] + ["0"] * 6 + ["rstb", "out", "vdd", "0"]
    devices = [line for line in flat.instance("fa", "fa", nodes) if line.startswith("N")]
    assert len(devices) == flat.devices > 100
    assert all(line.count("delvtrand=") == 1 for line in devices)


# FAILURES

def test_garbled_device_line_fails():
    with pytest.raises(NetlistError, match="unexpected line"):
        flatten((CASES / "netlist_garbled.sp").read_text(), name="inv")


def test_device_without_fins_fails():
    with pytest.raises(NetlistError, match="no nfin"):
        flatten((CASES / "netlist_no_nfin.sp").read_text(), name="inv")


def test_device_with_offset_already_fails():
    text = SMALL.replace("l=20n nfin={nf}  $ pull-up", "l=20n nfin={nf} delvtrand=0.01")
    with pytest.raises(NetlistError, match="already has delvtrand"):
        flatten(text)


def test_wrong_port_count_fails():
    with pytest.raises(NetlistError, match="ports"):
        flatten(SMALL, nodes=("a", "b", "vdd"))


def test_unknown_subcircuit_fails():
    with pytest.raises(NetlistError, match="not in the netlist"):
        flatten(SMALL, name="nand2")


def test_stray_ends_and_leading_continuation_fail():
    with pytest.raises(NetlistError):
        parse_netlist(".ends inv\n")
    with pytest.raises(NetlistError):
        logical_lines("+ nfin=2\n")
