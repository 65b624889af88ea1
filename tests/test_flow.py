# ============================================================================
# test_flow.py             readers of the OpenROAD flow's reports
# ============================================================================

import json

import pytest

from quartz.flow import FlowError, corner_power, figures, layout_drc_count, read_metrics

POWER = """
==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.87e-08   2.45e-10   4.44e-11   2.90e-08  47.0%
----------------------------------------------------------------
Total                  5.05e-08   1.10e-08   1.46e-10   6.17e-08 100.0%
                          81.9%      17.9%       0.2%
Corner: fast
Group                  Internal  Switching    Leakage      Total
----------------------------------------------------------------
Total                  7.59e-08   1.64e-08   1.51e-09   9.38e-08 100.0%
                          80.9%      17.5%       1.6%

==========================================================================
finish report_design_area
"""

DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>xo_search</top-cell>
 <items>
  <item><category>'m1.2'</category><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>
  <item><category>'m2.1'</category><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>
 </items>
</report-database>
"""


def test_known_power_report():
    assert corner_power(POWER) == {"slow": pytest.approx(6.17e-08), "fast": pytest.approx(9.38e-08)}


def test_power_report_without_a_corner():
    with pytest.raises(FlowError, match="fast"):
        corner_power(POWER.split("Corner: fast")[0])


def test_garbled_power_line():
    with pytest.raises(FlowError, match="unreadable power line"):
        corner_power(POWER.replace("9.38e-08 100.0%", "9.38e-08 -nan%"))


def test_report_without_power_section():
    with pytest.raises(FlowError, match="no power section"):
        corner_power(POWER.replace("report_power", "report_tns"))


def test_known_drc_report(tmp_path):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(DRC)
    assert layout_drc_count(path) == 2


def test_garbled_drc_report(tmp_path):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(DRC[: len(DRC) // 2])
    with pytest.raises(FlowError, match="unreadable DRC report"):
        layout_drc_count(path)


def test_missing_reports(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        read_metrics(tmp_path / "6_report.json")
    with pytest.raises(FlowError, match="missing report"):
        figures(tmp_path)


def test_metric_that_is_not_a_number(tmp_path):
    logs = tmp_path / "logs" / "sky130hd" / "xo_search" / "base"
    logs.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps({"finish__flow__errors__count": "ERR"}))
    (logs / "5_2_route.json").write_text("{}")
    with pytest.raises(FlowError, match="finish__flow__errors__count"):
        figures(tmp_path)
