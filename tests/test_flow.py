# ---------------------------------------------------------------------------
# test_flow.py  figures read from the counter's flow
# ---------------------------------------------------------------------------

import json

import pytest

from sibro.flow import FlowError, corner_figures, derate_pct, route_violations

TIMING_LOG = """\
[INFO RCX-0443] 752 nets finished
worst setup path ends at edges[16]$_DFF_PN0_/D, slack 2.795440
FLOW setup_slack_ns 2.795440
FLOW hold_slack_ns -0.0421
FLOW late_arrival_ratio 1.05
FLOW early_arrival_ratio 0.95
FLOW cells 748
FLOW cell_area_um2 13626.1
FLOW die_area_um2 40000.0
"""


# ---------------------------------------------------------------------------
# Route violations
# ---------------------------------------------------------------------------

def test_route_violations_read_from_the_last_iteration():
    metrics = {"detailedroute__route__drc_errors__iter:0": 177, "detailedroute__route__drc_errors": 3}
    assert route_violations(json.dumps(metrics)) == 3


def test_route_without_count_fails():
    with pytest.raises(FlowError):
        route_violations(json.dumps({"detailedroute__route__drc_errors__iter:0": 0}))


def test_route_metrics_cut_short_fail():
    with pytest.raises(FlowError):
        route_violations('{"detailedroute__route__drc_errors": ')


# ---------------------------------------------------------------------------
# Corner timing
# ---------------------------------------------------------------------------

def test_corner_figures_keep_sign_and_value():
    found = corner_figures(TIMING_LOG)
    assert found["setup_slack_ns"] == pytest.approx(2.79544)
    assert found["hold_slack_ns"] == pytest.approx(-0.0421)
    assert found["cells"] == 748


def test_missing_hold_slack_fails():
    log = TIMING_LOG.replace("FLOW hold_slack_ns -0.0421\n", "")
    with pytest.raises(FlowError):
        corner_figures(log)


def test_garbled_figure_fails():
    with pytest.raises(FlowError):
        corner_figures(TIMING_LOG.replace("2.795440\nFLOW hold", "2.79-5\nFLOW hold"))


def test_untimed_design_fails():
    with pytest.raises(FlowError):
        corner_figures(TIMING_LOG.replace("FLOW setup_slack_ns 2.795440", "FLOW setup_slack_ns 1e+30"))


# ---------------------------------------------------------------------------
# Applied derate
# ---------------------------------------------------------------------------

def test_derate_from_arrival_ratios():
    assert derate_pct(1.05, 0.95) == pytest.approx(5.0)


def test_derate_is_the_smaller_side():
    assert derate_pct(1.05, 0.98) == pytest.approx(2.0)
    assert derate_pct(1.02, 0.95) == pytest.approx(2.0)


def test_swapped_derate_fails():
    with pytest.raises(FlowError):
        derate_pct(0.95, 1.05)
