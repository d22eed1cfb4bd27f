import re
from pathlib import Path

import pytest

from benches import lo
from pnoise import ReadError, read_log
from pnoise.readers import log_failure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TEMPLATES = sorted((ROOT / "benches").glob("*.sp"))


def starts_from_enable(text):
    return re.search(r"^ven\s+\S+\s+0\s+pwl\(", text, re.M | re.I) is not None


def test_some_decks_start_from_enable():
    assert sum(starts_from_enable(path.read_text()) for path in TEMPLATES) >= 2


@pytest.mark.parametrize("path", TEMPLATES, ids=lambda path: path.name)
def test_every_run_from_enable_carries_tank_noise(path):
    # a symmetric core started without noise grows from rounding error (design review R9)
    text = path.read_text()
    if starts_from_enable(text):
        assert re.search(r"^itank\s+xtop\.dp\s+xtop\.dn\s+(trrandom|pwl)\(", text, re.M | re.I), path.name


def test_trim_table_rejects_a_missing_corner(tmp_path):
    table = tmp_path / "cm_trim.csv"
    table.write_text("# generated\ncorner,band,code,fcm_ratio\ntt,0,3,2.1\ntt,1,4,2.1\n")
    assert lo.trim_code("tt", 1, table) == 4
    with pytest.raises(lo.BenchError, match="0 rows"):
        lo.trim_code("ff_cold", 0, table)


def test_trim_table_rejects_a_garbled_row(tmp_path):
    table = tmp_path / "cm_trim.csv"
    table.write_text("corner,band,code,fcm_ratio\ntt,0,9,2.1\ntt,1\n")
    with pytest.raises(lo.BenchError, match="fields"):
        lo.trim_code("tt", 0, table)
    table.write_text("corner,band,code,fcm_ratio\ntt,0,9,2.1\n")
    with pytest.raises(lo.BenchError, match="out of range"):
        lo.trim_code("tt", 0, table)


def test_pin_levels_follow_the_code_bits():
    levels = lo.pin_levels(band=1, code=0b10110, trim=0b101)
    assert [levels[f"code{bit}"] for bit in range(5)] == [0, 1, 1, 0, 1]
    assert [levels[f"trim{bit}"] for bit in range(3)] == [1, 0, 1]
    assert levels["band"] == 1


def test_render_refuses_an_unfilled_placeholder(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\nv1 a 0 @value@\nr1 a 0 @load@\n")
    with pytest.raises(lo.BenchError, match="@load@"):
        lo.render(template, tmp_path / "out.sp", {"value": 1})


def test_pin_sources_step_only_the_pins_that_change():
    lines = lo.pin_sources(0, [(0.0, 0), (25e-9, 16)], [(0.0, 3), (30e-9, 2)]).splitlines()
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    assert sources["vcode4"].endswith("pwl(0 {0*vdd} 2.5000e-08 {0*vdd} 2.5050e-08 {1*vdd})")
    assert sources["vtrim0"].endswith("pwl(0 {1*vdd} 3.0000e-08 {1*vdd} 3.0050e-08 {0*vdd})")
    assert sources["vtrim1"].endswith("{vdd}") and sources["vcode0"].endswith(" 0")
    assert sum(line.startswith("r") and line.endswith(" 1k") for line in lines) == 9


def test_a_singular_matrix_recovered_by_gmin_stepping_passes():
    text = ("Warning: singular matrix:  check node n.x1.nr1#i1\n\nNote: Starting dynamic gmin stepping\n"
            "Note: Dynamic gmin stepping completed\n\nInitial Transient Solution\n")
    lo.check_log("run.log", text)


def test_a_singular_matrix_in_the_transient_fails():
    text = "Initial Transient Solution\nWarning: singular matrix:  check node n.x1.a\n\ntran aborted\n"
    with pytest.raises(lo.BenchError, match="singular matrix"):
        lo.check_log("run.log", text)
    with pytest.raises(lo.BenchError, match="(?i)timestep too small"):
        lo.check_log("run.log", "doAnalyses: TRAN:  Timestep too small\n")


def test_a_singular_matrix_recovered_by_source_stepping_passes():
    text = ("Warning: singular matrix:  check node n.x1.nr1#i2\n\nNote: Starting dynamic gmin stepping\n"
            "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
            "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
            "Note: Source stepping completed\n\nInitial Transient Solution\n")
    lo.check_log("run.log", text)
    unrecovered = text.replace("Note: Source stepping completed\n", "")
    with pytest.raises(lo.BenchError, match="singular matrix"):
        lo.check_log("run.log", unrecovered)


@pytest.mark.parametrize("path", sorted(CASES.glob("*.log")), ids=lambda path: path.name)
def test_read_log_and_the_bench_check_refuse_the_same_logs(path):
    text = path.read_text(errors="replace")
    try:
        lo.check_log(path, text)
    except lo.BenchError as error:
        line = re.match(r".*?:(\d+): ", str(error)).group(1)
        with pytest.raises(ReadError, match=rf"{re.escape(path.name)}:{line}: the run failed"):
            read_log(path, "tank_g")
    else:
        assert log_failure(text.splitlines()) is None
