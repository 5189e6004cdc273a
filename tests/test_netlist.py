import json

import pytest

from vibsig import netlist

CELLS = """* two cells whose pin order differs from the liberty's
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.SUBCKT sg13g2_tiehi L_HI VDD VSS
.ends
"""


def design(cells=None, ports=None):
    return {
        "modules": {
            "top": {
                "ports": ports or {
                    "clk": {"direction": "input", "bits": [2]},
                    "reset": {"direction": "input", "bits": [3]},
                    "q": {"direction": "output", "bits": [4, 5]},
                },
                "cells": cells or {
                    "$abc$12$auto$7": {"type": "sg13g2_inv_1", "connections": {"A": [3], "Y": [6]}},
                    "$auto$dff$3": {"type": "sg13g2_dfrbpq_1",
                                    "connections": {"CLK": [2], "D": [7], "Q": [4], "RESET_B": [6]}},
                    "$auto$dff$4": {"type": "sg13g2_dfrbpq_1",
                                    "connections": {"CLK": [2], "D": ["1"], "Q": [5], "RESET_B": [6]}},
                    "$auto$hilomap$9": {"type": "sg13g2_tiehi", "connections": {"L_HI": [7]}},
                },
                "netnames": {
                    "state": {"hide_name": 0, "bits": [4, 5]},
                    "$auto$6": {"hide_name": 1, "bits": [6]},
                },
            }
        }
    }


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return netlist.read_pin_orders(path)


def test_pins_follow_the_kit_order(cells):
    lines = netlist.subcircuit(design(), "top", cells)
    assert lines[0] == ".subckt top clk reset q_0 q_1 vdd vss"
    assert lines[-1] == ".ends top"
    assert lines[1:-1] == [
        "x0 n6 reset vdd vss sg13g2_inv_1",
        "x1 q_0 clk n7 n6 vdd vss sg13g2_dfrbpq_1",
        "x2 q_1 clk vdd n6 vdd vss sg13g2_dfrbpq_1",
        "x3 n7 vdd vss sg13g2_tiehi",
    ]


def test_cell_missing_from_the_kit_fails(cells):
    broken = design()
    broken["modules"]["top"]["cells"]["$abc$12$auto$7"]["type"] = "sg13g2_inv_3"
    with pytest.raises(ValueError, match="sg13g2_inv_3"):
        netlist.subcircuit(broken, "top", cells)


def test_unconnected_and_unknown_pins_fail(cells):
    broken = design()
    del broken["modules"]["top"]["cells"]["$auto$dff$3"]["connections"]["RESET_B"]
    with pytest.raises(ValueError, match="RESET_B"):
        netlist.subcircuit(broken, "top", cells)
    broken = design()
    broken["modules"]["top"]["cells"]["$abc$12$auto$7"]["connections"]["B"] = [2]
    with pytest.raises(ValueError, match="B"):
        netlist.subcircuit(broken, "top", cells)


def test_undefined_constant_fails(cells):
    broken = design()
    broken["modules"]["top"]["cells"]["$auto$dff$4"]["connections"]["D"] = ["x"]
    with pytest.raises(ValueError, match="undefined"):
        netlist.subcircuit(broken, "top", cells)


def test_main_rejects_garbled_json(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "bad.json").write_text('{"modules": {"top": ')
    assert netlist.main([str(tmp_path / "bad.json"), str(tmp_path / "cells.spice"), "--top", "top",
                         "--output", str(tmp_path / "out.spice")]) == 1
    (tmp_path / "good.json").write_text(json.dumps(design()))
    assert netlist.main([str(tmp_path / "good.json"), str(tmp_path / "missing.spice"), "--top", "top",
                         "--output", str(tmp_path / "out.spice")]) == 1
    assert netlist.main([str(tmp_path / "good.json"), str(tmp_path / "cells.spice"), "--top", "other",
                         "--output", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
