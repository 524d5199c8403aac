# ----------------------------------------------------------------------------
# test_flow_reports.py  Readers of the sequencer flow's reports
# ----------------------------------------------------------------------------
import importlib.util
import json
import os
import subprocess
import sys

import pytest

RUN = os.path.join(os.path.dirname(__file__), "..", "flow", "run.py")
module_spec = importlib.util.spec_from_file_location("flow_run", RUN)
flow_run = importlib.util.module_from_spec(module_spec)
module_spec.loader.exec_module(flow_run)

ROUTE_DRC = """\
violation type: Metal Spacing
\tsrcs: net:net30 net:net31
\tbbox = (29.9700, 17.4400) - (30.0600, 17.5800) on Layer met1
violation type: Short
\tsrcs: net:net7 net:_051_
\tbbox = (21.1350, 28.3250) - (21.2300, 28.5050) on Layer met1
violation type: Metal Spacing
\tsrcs: net:net31 net:net29
\tbbox = (29.8150, 17.6300) - (29.8300, 17.7350) on Layer met1
"""

SLOW = """\
[INFO RCX-0443] 195 nets finished
worst slack max 11.8800
worst slack min 0.8949
Startpoint: RST_N (input port clocked by CLK)
Endpoint: SEL[0]$_DFFE_PN0P_ (removal check against rising-edge clock CLK)
                             -2.335   data arrival time
                              0.895   slack (MET)
"""

FAST = """\
worst slack max 14.7177
worst slack min -0.0284
"""


# ---------------------------------------------------------------- routing and DRC
def test_route_drc_known_answer():
    assert flow_run.route_drc_count(ROUTE_DRC) == 3


def test_route_drc_clean_report_is_empty():
    assert flow_run.route_drc_count("") == 0


def test_route_drc_garbled_raises():
    with pytest.raises(ValueError):
        flow_run.route_drc_count("DRC report truncated\n")


def test_antenna_known_answer():
    metrics = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 2}
    assert flow_run.antenna_count(json.dumps(metrics)) == 2


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": 0}',
                                  '{"detailedroute__antenna__violating__nets": "N/A"}',
                                  '{"detailedroute__antenna__violating__nets": 2'])
def test_antenna_missing_or_garbled_raises(text):
    with pytest.raises(ValueError):
        flow_run.antenna_count(text)


def test_layout_drc_known_answer():
    assert flow_run.layout_drc_count("12\n") == 12
    assert flow_run.layout_drc_count("0\n") == 0


@pytest.mark.parametrize("text", ["", "DRC not supported on this platform\n", "-3\n"])
def test_layout_drc_garbled_raises(text):
    with pytest.raises(ValueError):
        flow_run.layout_drc_count(text)


def test_missing_report_raises(tmp_path):
    with pytest.raises(OSError):
        flow_run.read(str(tmp_path / "5_route_drc.rpt"))


# ---------------------------------------------------------------- timing
def test_slack_known_answer():
    assert flow_run.worst_slacks(SLOW) == pytest.approx((11.88, 0.8949))
    assert flow_run.worst_slacks(FAST) == pytest.approx((14.7177, -0.0284))


def test_worst_corner_in_either_order():
    slow, fast = flow_run.worst_slacks(SLOW), flow_run.worst_slacks(FAST)
    assert flow_run.worst_over_corners({"slow": slow, "fast": fast}) == pytest.approx((11.88, -0.0284))
    assert flow_run.worst_over_corners({"fast": fast, "slow": slow}) == pytest.approx((11.88, -0.0284))


def test_no_corner_raises():
    with pytest.raises(ValueError):
        flow_run.worst_over_corners({})


@pytest.mark.parametrize("text", [SLOW.replace("worst slack min 0.8949\n", ""),
                                  SLOW.replace("0.8949", "INF"),
                                  SLOW.replace("0.8949", "1e+30"),
                                  SLOW.replace("11.8800", "slack"),
                                  SLOW + "worst slack max 3.0\n"])
def test_slack_missing_or_garbled_raises(text):
    with pytest.raises(ValueError):
        flow_run.worst_slacks(text)


# ---------------------------------------------------------------- whole run
def test_run_without_the_flow_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name not in ("SIGNOFF_DIR", "FLOW_HOME")}
    run = subprocess.run([sys.executable, RUN, str(tmp_path)], capture_output=True, text=True, env=environment)
    assert run.returncode != 0
    figures = [line for line in run.stdout.splitlines() if " = " in line]
    assert figures == ["violations = 9999", "setup_slack_ns = -999.0000", "hold_slack_ns = -999.0000"]
