"""The recorder's reading of signoff's run lines."""

import record_run

LOG = """regulation typ temp=-40.0 vdd=2.0: done_us=129.72, error_mv=1.2..1.5, hot_mv=3.1
regulation typ temp=125.0 vdd=2.0: ngspice: Error: Transient op failed
row function_typ, met on the schematic: 1.5 mV (at most 8)
"""


def test_runs_reads_each_point_and_its_text():
    found = record_run.runs(LOG, "regulation")
    assert [point for point, _ in found] == ["typ temp=-40.0 vdd=2.0", "typ temp=125.0 vdd=2.0"]


def test_failed_tells_figures_from_error_text():
    (_, good), (_, bad) = record_run.runs(LOG, "regulation")
    assert not record_run.failed(good)
    assert record_run.failed(bad)
    assert record_run.failed("")
