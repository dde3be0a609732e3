# ---------------------------------------------------------------------------
# test_results.py  margin column of the results tables
# ---------------------------------------------------------------------------

from sibro.results import margin


def test_margin_inside_each_limit():
    assert margin({"max": 18.2}, "18.022") == "0.178"
    assert margin({"min": 300}, "512.8") == "212.8"
    assert margin({"min": 256, "max": 256}, "256") == "0"


def test_margin_takes_the_nearer_limit():
    assert margin({"min": 290, "max": 310}, "305") == "5"
    assert margin({"min": 290, "max": 310}, "292") == "2"


def test_miss_is_negative():
    assert margin({"min": 300}, "280") == "-20"
    assert margin({"max": 30}, "33") == "-3"


def test_no_figure_has_no_margin():
    assert margin({"min": 1}, "") == "-"
    assert margin({"min": 1}, "not measured") == "-"


def test_every_row_names_its_netlist():
    from sibro.results import LOCKED, OWN, netlist, spec_rows
    for row in spec_rows(LOCKED + OWN).values():
        assert netlist(row)
