import pytest

from waitune_meas.flow_reports import corner_figures, layout_violations, route_violations
from waitune_meas.waveform import MeasurementError

ROUTE_REPORT = """violation type: Short
\tsrcs: net:cycles\\[6\\] net:net21
\tbbox = (17.1800, 28.3200) - (17.4100, 28.4600) on Layer met1
violation type: Short
\tsrcs: net:_001_ net:_041_
\tbbox = (19.4800, 25.5550) - (19.6200, 25.7850) on Layer met1
violation type: Short
\tsrcs: net:ones\\[6\\] net:VSS
\tbbox = (42.9400, 24.2400) - (43.0800, 24.7200) on Layer met1
"""


def router_log(*totals):
    return "".join(f"[INFO DRT-0199]   Number of violations = {total}.\n" for total in totals)


def layout_report(items):
    entries = "".join(f"  <item><category>'m1.2'</category><cell>top</cell></item>\n"
                      for _ in range(items))
    return (f'<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <categories/>\n'
            f" <items>\n{entries} </items>\n</report-database>\n")


FIGURES = """setup_slack_ns = 0.9340
hold_slack_ns = -0.2500
slew_violations = 0
capacitance_violations = 2
antenna_violations = 1
unrouted_nets = 0
"""


# ROUTER

def test_router_entries_are_counted():
    assert route_violations(ROUTE_REPORT, router_log(14, 3)) == 3
    assert route_violations("", router_log(14, 0)) == 0


@pytest.mark.parametrize("report, log", [
    (ROUTE_REPORT, router_log(3, 0)),                  # log disagrees
    (ROUTE_REPORT, ""),                                # no total
    ("Tool failed before the report\n", router_log(0)),
    ("\tsrcs: net:a net:b\n", router_log(0)),          # detail with no entry
])
def test_router_report_that_cannot_be_read_fails(report, log):
    with pytest.raises(MeasurementError):
        route_violations(report, log)


# LAYOUT

def test_layout_items_are_counted():
    assert layout_violations(layout_report(2)) == 2
    assert layout_violations(layout_report(0)) == 0


@pytest.mark.parametrize("report", [
    "", "<report-database>\n <items>\n", "<report-database><categories/></report-database>",
    "<database><items/></database>",
])
def test_layout_report_that_cannot_be_read_fails(report):
    with pytest.raises(MeasurementError):
        layout_violations(report)


# TIMING SESSION

def test_corner_figures_are_read_with_their_sign():
    figures = corner_figures(FIGURES)
    assert figures["setup_slack_ns"] == pytest.approx(0.934)
    assert figures["hold_slack_ns"] == pytest.approx(-0.25)
    assert figures["capacitance_violations"] == 2
    assert figures["antenna_violations"] == 1
    assert figures["unrouted_nets"] == 0


@pytest.mark.parametrize("text", [
    "",
    FIGURES.replace("unrouted_nets = 0\n", ""),
    FIGURES.replace("0.9340", "INF"),
    FIGURES.replace("0.9340", "1e+21"),                # no constrained path
    FIGURES.replace("-0.2500", "-0.25ns"),
    FIGURES.replace("slew_violations = 0", "slew_violations = -1"),
    FIGURES + "setup_slack_ns = 1.0\n",
    FIGURES + "Error: corner_timing.tcl, 20\n",
])
def test_corner_figures_that_cannot_be_read_fail(text):
    with pytest.raises(MeasurementError):
        corner_figures(text)
