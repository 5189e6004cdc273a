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
    totals, before = capacitances(lumped), capacitances(COUPLED)
    for net in ("a", "b", "c"):
        assert totals[net] == pytest.approx(before[net])
    ground = {words[1]: extracted.value(words[3]) for words in lines if words[2] == "vss"}
    assert ground == pytest.approx({"a": 1.05e-15, "b": 4.05e-15})
    couplings = {tuple(words[1:3]): extracted.value(words[3]) for words in lines if "vss" not in words[1:3]}
    assert couplings == pytest.approx({("b", "c"): 2e-16, ("a", "c"): 1.1e-16})
    assert ["Cw1", "b", "c", "2e-16"] in lines
    assert lumped.index("Cg0") < lumped.index(".ends")


def test_parallel_couplings_count_as_one_pair():
    # 0.03 and 0.08 fF between a and c hold 0.11 fF together, above the threshold, in either order
    for text in (COUPLED, COUPLED.replace("Cw5 c a 0.08f", "Cw5 a c 0.08f")):
        lines = [line.split() for line in extracted.lump(text).splitlines() if line.startswith("C")]
        assert [words[3] for words in lines if set(words[1:3]) == {"a", "c"}] == ["1.1e-16"]
    lines = [line.split() for line in extracted.lump(COUPLED, threshold=0.2e-15).splitlines() if line.startswith("C")]
    assert not [words for words in lines if set(words[1:3]) == {"a", "c"}]


def test_kept_net_keeps_its_couplings():
    lumped = extracted.lump(COUPLED.replace("Cw5 c a 0.08f", "Cw5 c a 0.01f"), keep={"c"})
    lines = [line.split() for line in lumped.splitlines() if line.startswith("C")]
    assert ["Cc1", "a", "c", "4e-17"] in lines
    ground = {words[1]: extracted.value(words[3]) for words in lines if words[2] == "vss"}
    assert ground["a"] == pytest.approx(1.05e-15)
    assert "c" not in ground


CHAIN = """* cell, extracted by Magic
.subckt cell vdd vss a b
X0 a n1 vss rhigh l=4.8u w=0.5u b=0
X1 n2 n1 vss rhigh l=4.8u w=0.5u b=0
X2 n2 b vss rhigh l=4.8u w=0.5u b=0
X3 vss vss vss rhigh l=4.8u w=0.5u b=0
X4 a b vss rppd l=12u w=0.5u b=0
X5 b g vss vss sg13_lv_nmos w=1u l=1u
Cw0 n1 vss 3e-15
Cw1 n2 a 1.5e-15
Cw2 a vss 1e-15
.ends cell
"""


def test_resistor_chain_becomes_one_resistor():
    joined = extracted.series(CHAIN)
    resistors = [line.split() for line in joined.splitlines() if "rhigh" in line]
    assert len(resistors) == 1
    words = resistors[0]
    assert set(words[1:3]) == {"a", "b"} and words[3] == "vss"
    assert extracted.value(params(["", "", "", "", "", ""] + words[5:])["l"]) == pytest.approx(3 * 4.8e-6, rel=1e-5)
    assert "X4 a b vss rppd l=12u w=0.5u b=0" in joined
    assert "n1" not in joined and "n2" not in joined

    # the inner nodes' capacitance moves to the ends, a third and two thirds along the chain
    totals = capacitances(joined)
    assert totals["vss"] == pytest.approx(4e-15)
    caps = [line.split() for line in joined.splitlines() if line.startswith("C")]
    to_ground = {}
    for _, x, y, farads in caps:
        if "vss" in (x, y):
            net = y if x == "vss" else x
            to_ground[net] = to_ground.get(net, 0.0) + extracted.value(farads)
    assert to_ground == pytest.approx({"a": 1e-15 + 2e-15, "b": 1e-15})
    assert sum(extracted.value(f) for _, x, y, f in caps if {x, y} == {"a", "b"}) == pytest.approx(0.5e-15)


def test_chain_through_a_port_or_a_device_stays():
    ported = CHAIN.replace(".subckt cell vdd vss a b", ".subckt cell vdd vss a b n1")
    assert len([line for line in extracted.series(ported).splitlines() if "rhigh" in line]) == 2
    gated = CHAIN.replace("X5 b g vss vss", "X5 n2 g vss vss")
    assert len([line for line in extracted.series(gated).splitlines() if "rhigh" in line]) == 2


def test_bent_or_garbled_resistor_fails():
    with pytest.raises(ValueError):
        extracted.series(CHAIN.replace("X4 a b vss rppd l=12u w=0.5u b=0", "X4 a b vss rppd l=12u w=0.5u b=2"))
    with pytest.raises(ValueError):
        extracted.series(CHAIN.replace("X4 a b vss rppd l=12u w=0.5u b=0", "X4 a b vss rppd 12u"))


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        extracted.lump(COUPLED.replace("Cw0 a b 0.05f", "Cw0 a b"))
    with pytest.raises(ValueError):
        extracted.lump(COUPLED.replace("Cw0 a b 0.05f", "Cw0 a b junk"))
