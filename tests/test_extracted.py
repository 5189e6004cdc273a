import pytest

from vibsig import extracted

NETLIST = """* cell, extracted by Magic
.subckt cell vdd vss g a b
X0 a g s vdd sg13_lv_pmos ad=2p pd=12u as=3p ps=14u w=6u l=12u pre_layout=0
X1 s g a vdd sg13_lv_pmos ad=3p pd=14u as=2p ps=12u w=6u l=12u pre_layout=0
X2 vdd vdd vdd vdd sg13_lv_pmos ad=2p pd=12u as=0 ps=0 w=6u l=12u pre_layout=0
X3 a g m vdd sg13_lv_pmos ad=2p pd=12u as=2p ps=12u w=6u l=12u pre_layout=0
X4 m g s vdd sg13_lv_pmos ad=2p pd=12u as=2p ps=12u w=6u l=12u pre_layout=0
X5 b g s vdd sg13_lv_pmos ad=2p pd=12u as=2p ps=12u w=6u l=12u pre_layout=0
X6 b g s vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=3u l=12u pre_layout=0
X7 b g s vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=2u
+ l=1u pre_layout=0
X8 s vdd vss rppd l=0.13m w=1u b=0
Cw0 a b 1.5e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_parallel_units_merge_and_dummies_go():
    merged = devices(extracted.merge(NETLIST))
    names = [words[0] for words in merged]
    assert names == ["X0", "X3", "X4", "X5", "X6", "X7", "X8"]

    # the second unit was drawn the other way round, so its junctions are swapped back
    unit = params(merged[0])
    assert merged[0][1:5] == ["a", "g", "s", "vdd"]
    assert extracted.value(unit["w"]) == pytest.approx(12e-6)
    assert unit["ng"] == "2"
    assert float(unit["ad"]) == pytest.approx(4e-12)
    assert float(unit["as"]) == pytest.approx(6e-12)
    assert float(unit["pd"]) == pytest.approx(24e-6)
    assert unit["l"] == "12u"


def test_series_units_and_other_sizes_stay_apart():
    merged = {words[0]: words for words in devices(extracted.merge(NETLIST))}
    assert merged["X3"][1:5] == ["a", "g", "m", "vdd"]
    assert merged["X4"][1:5] == ["m", "g", "s", "vdd"]
    assert extracted.value(params(merged["X5"])["w"]) == pytest.approx(6e-6)
    assert extracted.value(params(merged["X6"])["w"]) == pytest.approx(3e-6)
    assert "ng" not in params(merged["X5"])


def test_other_lines_are_kept():
    text = extracted.merge(NETLIST)
    assert "X8 s vdd vss rppd l=0.13m w=1u b=0" in text
    assert "Cw0 a b 1.5e-15" in text
    assert ".subckt cell vdd vss g a b" in text
    assert "X7 b g s vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=2u l=1u pre_layout=0" in text


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        extracted.merge(".subckt c a\nX0 a a a a sg13_lv_pmos w=1u junk\n.ends c\n")


def test_missing_or_empty_file_fails(tmp_path):
    assert extracted.main([str(tmp_path / "none.spice"), "--output", str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert extracted.main([str(tmp_path / "empty.spice"), "--output", str(tmp_path / "out.spice")]) == 1


COUPLED = """* cell, extracted by Magic
.subckt cell vdd vss a b c
X0 a b c vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=2u l=1u pre_layout=0
Cw0 a b 0.05f
Cw1 b c 2e-16
Cw2 a c 3e-17
Cw3 a vss 1e-15
Cw4 vss b 4e-15
Cw5 c a 0.08f
.ends cell
"""


def capacitances(text):
    """Total capacitance at each net, counting every capacitor that touches it."""
    totals = {}
    for line in text.splitlines():
        if line.startswith("C"):
            _, a, b, farads = line.split()
            for net in (a, b):
                totals[net] = totals.get(net, 0.0) + extracted.value(farads)
    return totals


def test_small_couplings_go_to_ground_and_keep_each_net_total():
    lumped = extracted.lump(COUPLED)
    lines = [line.split() for line in lumped.splitlines() if line.startswith("C")]
    assert all("vss" in words[1:3] for words in lines[:-1])
    assert ["Cw1", "b", "c", "2e-16"] in lines
    totals, before = capacitances(lumped), capacitances(COUPLED)
    for net in ("a", "b", "c"):
        assert totals[net] == pytest.approx(before[net])
    ground = {words[1]: extracted.value(words[3]) for words in lines if words[2] == "vss"}
    assert ground == pytest.approx({"a": 1e-15 + 0.05e-15 + 0.03e-15 + 0.08e-15, "b": 4.05e-15,
                                    "c": 0.11e-15})
    assert lumped.index("Cg0") < lumped.index(".ends")


def test_kept_net_keeps_its_couplings():
    lumped = extracted.lump(COUPLED, keep={"c"})
    lines = [line.split() for line in lumped.splitlines() if line.startswith("C")]
    assert ["Cw2", "a", "c", "3e-17"] in lines
    assert ["Cw5", "c", "a", "0.08f"] in lines
    ground = {words[1]: extracted.value(words[3]) for words in lines if words[2] == "vss"}
    assert ground["a"] == pytest.approx(1.05e-15)
    assert "c" not in ground


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        extracted.lump(COUPLED.replace("Cw0 a b 0.05f", "Cw0 a b"))
    with pytest.raises(ValueError):
        extracted.lump(COUPLED.replace("Cw0 a b 0.05f", "Cw0 a b junk"))
