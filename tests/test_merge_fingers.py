from pathlib import Path

import pytest

from layout.merge_fingers import merge, pcell_list

CASES = Path(__file__).parent / "cases"


def merged(pcells="fingers_pair.pcells"):
    lines = (CASES / "fingers_pair.spice").read_text().splitlines()
    return merge(lines, pcell_list(CASES / pcells))


def device(lines, name):
    fields = next(line for line in lines if line.split()[0] == name).split()
    return fields[1:6], dict(field.split("=") for field in fields[6:])


def test_fingers_become_their_pcells():
    nets, params = device(merged(), "X0")
    assert nets == ["outn", "inp", "tail", "vss", "sg13_lv_nmos"]
    assert float(params["w"]) == pytest.approx(10e-6) and params["ng"] == "2" and params["m"] == "2"
    # four fingers: drain areas 4 x 0.95p on outn, source 4 x 1.7p on tail, per PCell
    assert float(params["ad"]) == pytest.approx(1.9e-12) and float(params["as"]) == pytest.approx(3.4e-12)


def test_fingers_that_do_not_make_up_their_pcells_are_refused():
    with pytest.raises(SystemExit, match="do not make up the PCells"):
        merged("fingers_pair_short.pcells")


def test_kit_cell_fingers_become_one_device_and_dummies_go():
    lines = merged()
    _, params = device(lines, "X2")
    assert params["ng"] == "2" and params["m"] == "1"
    _, params = device(lines, "X8")
    assert params["ng"] == "2" and params["m"] == "1" and float(params["w"]) == pytest.approx(2.24e-6)
    assert not any(line.startswith("X6 ") for line in lines)      # every terminal on vss
    assert any(line.startswith("X7 inp outp inp") for line in lines)  # gate free: kept as drawn
    assert "Cw0 outp outn 1.5e-15" in lines
