import pytest

from arnica import extracted
from arnica.errors import ArnicaError

# two half cores written out for the test: the drain of each reaches its two cascode fingers through a
# trunk and two branches, so the hand calculation is a series and a parallel resistance
HALF = """Rw{k}0 pwr_{h} pwr_{h}__a {trunk}
Rw{k}1 pwr_{h}__a pwr_{h}__t1 {branch}
Rw{k}2 pwr_{h}__a pwr_{h}__t2 {branch}
Rw{k}3 x{h}_x__s1 x{h}_x__d1 0.5
Rw{k}4 x{h}_x__s2 x{h}_x__d2 0.5
Rw{k}5 x{h}_g__o x{h}_g__g1 2
Rw{k}6 x{h}_g__o x{h}_g__g2 2
Rw{k}7 x{h}_cg__b x{h}_cg__c1 1
Rw{k}8 x{h}_cg__b x{h}_cg__c2 1
Rw{k}9 vss vss__s{h}1 0.2
Rw{k}10 vss vss__s{h}2 0.2
Cw{k}0 pwr_{h}__a vss 1e-13
Cw{k}1 pwr_{h}__t1 x{h}_x__s1 2e-14
X{k}0 pwr_{h}__t1 x{h}_cg__c1 x{h}_x__s1 vss sg13_hv_nmos w=10u l=0.6u
X{k}1 pwr_{h}__t2 x{h}_cg__c2 x{h}_x__s2 vss sg13_hv_nmos w=10u l=0.6u
X{k}2 x{h}_x__d1 x{h}_g__g1 vss__s{h}1 vss sg13_lv_nmos w=5u l=0.13u
X{k}3 x{h}_x__d2 x{h}_g__g2 vss__s{h}2 vss sg13_lv_nmos w=5u l=0.13u
X{k}4 x{h}_g__o x{h}_c3 vss vss sg13_lv_nmos w=5u l=0.13u
X{k}5 x{h}_cg__b vss vss rppd w=1u l=10u
X{k}6 x{h}_cg__b vss cap_cmim w=10u l=10u
"""


def netlist(tmp_path, p=(1.0, 2.0), n=(1.0, 2.0), extra=""):
    text = ".subckt pa_core in_p in_n pwr_p pwr_n vdrv vddl vcas vss\n"
    for k, (h, (trunk, branch)) in enumerate((("p", p), ("n", n))):
        text += HALF.format(k=k, h=h, trunk=trunk, branch=branch)
    path = tmp_path / "cells.spice"
    path.write_text(text + extra + ".ends\n")
    return path


def figures(rows, half, net):
    return next(row for row in rows if row["half"] == half and row["net"] == net)


def test_resistances_agree_with_a_hand_calculation(tmp_path):
    rows = extracted.core_report(netlist(tmp_path))
    for half in "pn":
        assert figures(rows, half, "drain")["r_ohm"] == pytest.approx(1.0 + 2.0 / 2)
        assert figures(rows, half, "node x")["r_ohm"] == pytest.approx(0.5 / 2)
        assert figures(rows, half, "switch gate")["r_ohm"] == pytest.approx(2.0 / 2)
        assert figures(rows, half, "cascode gate")["r_ohm"] == pytest.approx(1.0 / 2)
        assert figures(rows, half, "source")["r_ohm"] == pytest.approx(0.2 / 2)
        # every finger takes its share: the figures of parallel branches are those of the joined ends
        assert figures(rows, half, "drain")["r_shared_ohm"] == pytest.approx(1.0 + 2.0 / 2)
        assert figures(rows, half, "cascode gate")["r_shared_ohm"] == pytest.approx(1.0 / 2)
        assert figures(rows, half, "source")["r_shared_ohm"] == pytest.approx(0.2 / 2)
    assert figures(rows, "p", "drain")["c_f"] == pytest.approx(1.2e-13)


@pytest.mark.parametrize("p, n", [((1.0, 2.0), (3.0, 2.0)), ((3.0, 2.0), (1.0, 2.0))])
def test_each_half_keeps_its_own_figure(tmp_path, p, n):
    rows = extracted.core_report(netlist(tmp_path, p, n))
    assert figures(rows, "p", "drain")["r_ohm"] == pytest.approx(p[0] + 1.0)
    assert figures(rows, "n", "drain")["r_ohm"] == pytest.approx(n[0] + 1.0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ArnicaError, match="cannot read the extracted netlist"):
        extracted.core_report(tmp_path / "absent.spice")


@pytest.mark.parametrize("line, text", [("Rw99 a b 1.0x\n", "cannot read"), ("Rw99 pwr_p pwr_p__z 0\n", "0 ohm")])
def test_garbled_line_fails(tmp_path, line, text):
    with pytest.raises(ArnicaError, match=text):
        extracted.core_report(netlist(tmp_path, extra=line))


def test_an_open_net_fails(tmp_path):
    path = netlist(tmp_path)
    path.write_text(path.read_text().replace("Rw00 pwr_p pwr_p__a", "Rw00 pwr_p__q pwr_p__a"))
    with pytest.raises(ArnicaError, match="net pwr_p"):
        extracted.core_report(path)
