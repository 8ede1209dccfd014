import pytest

from laiquad.merge_fingers import NetlistError, merge

NETLIST = """* cell, extracted by Magic
.subckt cell vdd vb t
X0 vb vb vdd vdd sg13_lv_pmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=5.5u pre_layout=0
X1 vdd vb vb vdd sg13_lv_pmos ad=40f pd=0.6u as=55.5f ps=0.74u w=0.15u l=5.5u pre_layout=0
X2 vb t vdd vdd sg13_lv_pmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=5.5u pre_layout=0
X3 vb vb vdd vdd sg13_lv_pmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=2.75u pre_layout=0
Cw0 vb t 1.5e-17
Cw1 t vdd 2e-16
.ends cell
"""


def devices(text):
    return {line.split()[2] + "/" + line.split()[7]: line.split()
            for line in text.splitlines() if line.startswith("X")}


def sizes(fields):
    return dict(field.split("=") for field in fields[6:])


def test_planted_pair_merges_into_one_device():
    text, fingers, count = merge(NETLIST)
    assert (fingers, count) == (4, 3)
    diode = devices(text)["vb/l=5.5u"]
    assert diode[1:6] == ["vb", "vb", "vdd", "vdd", "sg13_lv_pmos"]
    values = sizes(diode)
    assert values["w"] == "0.3u" and values["ng"] == "2"
    # the second finger is turned round, so its source junction is on vb
    assert values["ad"] == "0.111p" and values["as"] == "0.0955p"
    assert values["pd"] == "1.48u" and values["ps"] == "1.34u"
    assert values["pre_layout"] == "0"


def test_other_gate_and_length_stay_apart():
    found = devices(merge(NETLIST)[0])
    assert sizes(found["t/l=5.5u"])["ng"] == "1"
    assert sizes(found["vb/l=2.75u"])["w"] == "0.15u"


def test_capacitors_and_ports_pass_unchanged():
    text = merge(NETLIST)[0]
    assert "Cw0 vb t 1.5e-17" in text and "Cw1 t vdd 2e-16" in text
    assert ".subckt cell vdd vb t" in text and text.rstrip().endswith(".ends cell")


@pytest.mark.parametrize("line", [
    "X4 vb vb vdd sg13_lv_pmos w=0.15u l=5.5u",
    "X4 vb vb vdd vdd sg13_lv_pmos w=0.15u l=5.5u ad55f",
    "X4 vb vb vdd vdd sg13_lv_pmos w=0.1x5u l=5.5u",
    "X4 vb vb vdd vdd sg13_lv_pmos w=0.15u l=5.5u m=2",
    "R4 vb vdd 1k",
    "Cw9 vb 1e-15",
])
def test_garbled_line_fails(line):
    with pytest.raises(NetlistError):
        merge(NETLIST.replace(".ends cell", line + "\n.ends cell"))


def test_missing_ends_fails():
    with pytest.raises(NetlistError):
        merge(NETLIST.replace(".ends cell\n", ""))
