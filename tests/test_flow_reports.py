# =============================================================================
# test_flow_reports.py  Readers of the OpenROAD flow's reports
# =============================================================================

from pathlib import Path

import pytest

from snarl.flow_reports import (FlowError, cell_figures, check_netlist, leakage_w,
                                route_violations, spef_of, worst_slack)

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------
def test_clean_route():
    assert route_violations(CASES / "drc_clean.rpt", CASES / "route_clean.log") == 0


def test_last_count_and_markers():
    assert route_violations(CASES / "drc_dirty.rpt", CASES / "route_dirty.log") == 2


def test_markers_outweigh_a_clean_log():
    assert route_violations(CASES / "drc_dirty.rpt", CASES / "route_clean.log") == 2


@pytest.mark.parametrize("report, log", [
    ("missing.rpt", "route_clean.log"),
    ("drc_clean.rpt", "missing.log"),
    ("drc_clean.rpt", "route_truncated.log"),
    ("drc_garbled.rpt", "route_clean.log"),
])
def test_route_fails_without_a_clean_record(report, log):
    with pytest.raises(FlowError):
        route_violations(CASES / report, CASES / log)


# -----------------------------------------------------------------------------
# Timing, power and cells
# -----------------------------------------------------------------------------
def test_slack_and_cells():
    log = text("sta_corner.log")
    assert worst_slack(log, "max") == pytest.approx(196.087)
    assert worst_slack(log, "min") == pytest.approx(-0.042)
    assert cell_figures(log) == (569, pytest.approx(4849.65), 1)


def test_leakage_column():
    assert leakage_w(text("power_tt.log")) == pytest.approx(2.456218e-9)


@pytest.mark.parametrize("reader", [
    lambda log: worst_slack(log, "max"),
    lambda log: worst_slack(log, "min"),
    leakage_w,
    cell_figures,
])
def test_garbled_log_fails(reader):
    with pytest.raises(FlowError):
        reader(text("sta_garbled.log"))


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
def test_gated_netlist():
    assert check_netlist(text("netlist_gated.v")) == 1


@pytest.mark.parametrize("name", ["netlist_latch.v", "netlist_ungated.v"])
def test_bad_netlist_fails(name):
    with pytest.raises(FlowError):
        check_netlist(text(name))


# -----------------------------------------------------------------------------
# Parasitics
# -----------------------------------------------------------------------------
def test_spef_found(tmp_path):
    (tmp_path / "6_final.spef").write_text("*SPEF \"IEEE 1481-1998\"\n")
    assert spef_of(tmp_path) == tmp_path / "6_final.spef"


def test_missing_spef_fails(tmp_path):
    with pytest.raises(FlowError):
        spef_of(tmp_path)


def test_empty_spef_fails(tmp_path):
    (tmp_path / "6_final.spef").write_text("")
    with pytest.raises(FlowError):
        spef_of(tmp_path)
