import pytest

from duiramp.block_parameters import (CMIM_AREA, MeasureError, cap_scale, delay_deck, figure, measure,
                                      netlist_capacitors)

LOG = "tests/cases/model/sources.log"


def test_last_printed_figure_is_read():
    text = open(LOG).read()
    assert figure(text, "set_delay") == pytest.approx(2.03534e-10)
    assert figure(text, "slope_p_0") == pytest.approx(5.305513e7)


def test_failed_or_missing_figure_is_refused():
    text = open(LOG).read()
    with pytest.raises(MeasureError, match="not a number"):
        figure(text, "turn_off")
    with pytest.raises(MeasureError, match="no figure"):
        figure(text, "lsb_mv")


def test_capacitors_of_the_cells():
    caps = netlist_capacitors()
    # C1 is 11.5 um square, C2 23 um: 200 and 797 fF with the perimeter
    assert caps["c1"] == pytest.approx(200.2e-15, rel=1e-3)
    assert caps["c2"] == pytest.approx(797.2e-15, rel=1e-3)
    assert caps["c5"] == pytest.approx(50.0e-15, rel=1e-2)
    assert caps["c1"] / caps["c2"] == pytest.approx(0.25, rel=0.01)
    assert 560e-15 < caps["cx_mim_wire"][0] < 600e-15


def test_corner_mim_scale(tmp_path):
    lib = tmp_path / "cornerCAP.lib"
    lib.write_text(".LIB cap_wcs\n.param cap_carea = 1.1*1.5E-15\n.ENDL cap_wcs\n.LIB cap_wcs_mismatch\n"
                   ".param cap_carea = 2E-15\n.ENDL\n.LIB cap_bcs\n.param cap_carea = 1.4E-15\n.ENDL\n")
    assert cap_scale(f".lib {lib} cap_bcs\n") == pytest.approx(1.4e-15 / CMIM_AREA)
    assert cap_scale(f".lib {lib} cap_wcs\n") == pytest.approx(1.1)
    with pytest.raises(MeasureError, match="no cap_carea"):
        cap_scale(f".lib {lib} cap_typ\n")


def test_delay_deck_ramps_at_the_asked_slopes():
    deck = delay_deck("fast")
    # 0.728 V of differential swing at 52 mV/ns takes 14 ns after t0 = 2 ns
    assert "alterparam t1=1.6e-08" in deck
    assert "fast=1" in deck and "fast=0" in delay_deck("slow")


def test_measure_refuses_without_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        measure("fast", tmp_path)
    with pytest.raises(MeasureError, match="fast or slow"):
        measure("medium", tmp_path)
