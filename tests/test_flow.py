import json

import pytest

from hiplux import flow
from hiplux.measure import MeasurementError

HEADER = "OpenROAD 26Q2\n[INFO ORD-0030] Using 1 thread(s).\n"


def report(setup="784.5707", hold="2.2554", registers=52, extra=""):
    return (HEADER + f"registers {registers}\n" + extra
            + f"worst slack max {setup}\nworst slack min {hold}\n"
            + "Startpoint: reset_sync[1]$_DFF_PN0_\n   0.0603   slack (MET)\n")


def test_slacks_keep_setup_and_hold_apart():
    assert flow.slacks(report("784.5707", "2.2554")) == pytest.approx((784.5707, 2.2554))
    assert flow.slacks(report("-0.25", "12.5")) == pytest.approx((-0.25, 12.5))


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    report(setup="INF"),
    report(hold="-INF"),
    report(hold="nan"),
    report(setup="abc"),
    report(registers=0),
    report(extra="Warning: There are 52 unclocked register/latch pins.\n"),
    report(extra="Warning: There are 75 unconstrained endpoints.\n"),
    report(extra="worst slack min 0.1\n"),
    report().replace("worst slack max 784.5707\n", ""),
    report() + report(),
])
def test_garbled_or_missing_timing_reports_fail(text):
    with pytest.raises(MeasurementError):
        flow.slacks(text)


def test_worst_over_corners_in_either_order():
    assert flow.worst({"slow": (784.6, 2.3), "fast": (793.8, 0.39)}) == (784.6, 0.39)
    assert flow.worst({"fast": (793.8, 0.39), "slow": (784.6, 2.3)}) == (784.6, 0.39)
    assert flow.worst({"slow": (-1.5, 0.39), "fast": (2.0, -0.2)}) == (-1.5, -0.2)
    with pytest.raises(MeasurementError):
        flow.worst({})


def metrics(drc=0, antenna=0):
    return json.dumps({"detailedroute__route__drc_errors": drc,
                       "detailedroute__antenna__violating__nets": antenna,
                       "detailedroute__flow__warnings__count": 10})


DRC_LIST = ("violation type: Short\n\tsrcs: net12 net40\n\tbbox = ( 10.1, 2.0 ) - ( 10.3, 2.1 ) on Layer met1\n"
            "violation type: Metal Spacing\n\tsrcs: net3 PIN/clk\n\tbbox = ( 1, 2 ) - ( 1.1, 2.1 ) on Layer met2\n")


def test_route_violations():
    assert flow.route_violations("", metrics()) == 0
    assert flow.route_violations(DRC_LIST, metrics(drc=2)) == 2
    assert flow.route_violations("", metrics(antenna=3)) == 3
    assert flow.route_violations(DRC_LIST, metrics(drc=2, antenna=1)) == 3


@pytest.mark.parametrize("drc_report, route_metrics", [
    ("", ""),
    ("", "{not json"),
    ("", json.dumps({"detailedroute__route__drc_errors": 0})),
    ("", json.dumps({"detailedroute__antenna__violating__nets": 0})),
    ("", json.dumps({"detailedroute__route__drc_errors": "0",
                     "detailedroute__antenna__violating__nets": 0})),
    ("", json.dumps({"detailedroute__route__drc_errors": -1,
                     "detailedroute__antenna__violating__nets": 0})),
    ("", json.dumps([0, 0])),
    (DRC_LIST, metrics(drc=0)),
    ("", metrics(drc=2)),
])
def test_garbled_or_missing_route_reports_fail(drc_report, route_metrics):
    with pytest.raises(MeasurementError):
        flow.route_violations(drc_report, route_metrics)


def test_make_variables():
    text = "make: Entering directory '/flow'\nCORNERS: slow fast\nSDC_FILE: /a/b.sdc\n"
    assert flow.make_variables(text, ("CORNERS", "SDC_FILE")) == {"CORNERS": "slow fast", "SDC_FILE": "/a/b.sdc"}
    with pytest.raises(MeasurementError):
        flow.make_variables("CORNERS: \n", ("CORNERS",))
    with pytest.raises(MeasurementError):
        flow.make_variables("CORNERS: slow\n", ("CORNERS", "SDC_FILE"))
    with pytest.raises(MeasurementError):
        flow.make_variables("CORNERS: slow\nCORNERS: fast\n", ("CORNERS",))
