import pytest

from benches import crossings_table

TEXT = """stability fast: mu_min_dm=1.1224, mu_min=1.1224
bank_unit fast: bank_qr=51.373, node_run_min=-0.049733..0.056644, f0=8.26e+09
row buffer_stability, met on the schematic: 1.1224 (at least 1) at fast
Not a sign-off. Schematic of bank, trim and buffer; runs in build/crossings/sim/spec
"""


def test_summary_lines_give_every_figure():
    found = crossings_table.figures(TEXT, ["stability", "bank_unit"], ["fast"], "sim.log")
    assert found["fast"][0] == ("stability", "mu_min_dm", "1.1224")
    assert ("bank_unit", "node_run_min", "-0.049733..0.056644") in found["fast"]
    assert found["fast"][-1] == ("bank_unit", "f0", "8.26e+09")


@pytest.mark.parametrize("line", [
    "stability fast: mu_min_dm=none, mu_min=1.1224",
    "stability fast: ngspice: Error: no such vector mu_dm; see run.log",
    "stability fast: mu_min_dm=1.1224 and 3 more",
])
def test_a_figure_that_cannot_be_read_stops_the_record(line):
    with pytest.raises(SystemExit, match="unread"):
        crossings_table.figures(TEXT.replace(TEXT.splitlines()[0], line), ["stability", "bank_unit"], ["fast"], "sim.log")


def test_a_bench_with_no_line_stops_the_record():
    with pytest.raises(SystemExit, match="no figures from core_ac at fast"):
        crossings_table.figures(TEXT, ["stability", "bank_unit", "core_ac"], ["fast"], "sim.log")


def test_a_row_that_was_not_measured_stops_the_record():
    with pytest.raises(SystemExit, match="not measured"):
        crossings_table.rows("row core_loop_gain, not measured: no line was printed\n", "sim.log")
