import re
from pathlib import Path

import numpy as np
import pytest

from pnoise import ReadError, frequency, read_log, read_table
from pnoise.__main__ import main

CASES = Path(__file__).parent / "cases"


def test_table_columns():
    table = read_table(CASES / "pnoise_sine.txt")
    assert list(table) == ["time", "v(dp,dn)", "v(gp,gn)"]
    assert table["time"].size == 289
    assert table["time"][1] == pytest.approx(1 / (24 * 8.5e9), rel=1e-10)
    assert table["v(dp,dn)"][0] == pytest.approx(0.6 * np.sin(-1.0), rel=1e-10)


def test_table_named_vectors():
    table = read_table(CASES / "pnoise_sine.txt", ["V(DP,DN)"])
    assert list(table) == ["time", "V(DP,DN)"]
    assert frequency(table["time"], table["V(DP,DN)"], 10) == pytest.approx(8.5e9, rel=1e-6)


def test_table_missing_vector():
    with pytest.raises(ReadError, match=r"pnoise_sine\.txt:1: no vector v\(dp\)"):
        read_table(CASES / "pnoise_sine.txt", ["v(dp)"])


@pytest.mark.parametrize(
    "name, message",
    [
        ("pnoise_truncated.txt", r"pnoise_truncated\.txt:42: 2 columns, 3 expected"),
        ("pnoise_garbled.txt", r"pnoise_garbled\.txt:19: '-1\.8246194068x-01' is not a number"),
        ("pnoise_nan.txt", r"pnoise_nan\.txt:23: nan is not a finite number"),
        ("pnoise_inf.txt", r"pnoise_inf\.txt:23: -inf is not a finite number"),
        ("pnoise_overflow.txt", r"pnoise_overflow\.txt:23: -5\.8623675834e\+999 lies beyond the float range"),
        ("pnoise_cut.txt", r"pnoise_cut\.txt:32: no newline at the end, so the file may be cut short"),
        ("pnoise_latin1.txt", r"pnoise_latin1\.txt:19: byte 0xff is not UTF-8"),
        ("pnoise_digits.txt", r"pnoise_digits\.txt:19: '-1\.8246\u0661\u0669\u0664068e-01' is not a number"),
        ("pnoise_repeated.txt", r"pnoise_repeated\.txt:16: time 6\.3725490196e-11 repeated from line 15"),
        ("pnoise_backwards.txt", r"pnoise_backwards\.txt:15: time does not increase"),
        ("pnoise_noheader.txt", r"pnoise_noheader\.txt:1: .* where a vector name was expected"),
        ("pnoise_pairs.txt", r"pnoise_pairs\.txt:1: vector time repeated in the header"),
        ("pnoise_headeronly.txt", r"pnoise_headeronly\.txt: header only"),
        ("pnoise_empty.txt", r"pnoise_empty\.txt: empty"),
        ("pnoise_absent.txt", r"pnoise_absent\.txt: file not found"),
    ],
)
def test_bad_tables(name, message):
    with pytest.raises(ReadError, match=message):
        read_table(CASES / name)


def test_log_values():
    values = read_log(CASES / "pnoise_good.log", ["freq_plus_hz", "freq_minus_hz", "vdiff_pk", "t_first"])
    assert values == {
        "freq_plus_hz": 8.41233519e9,
        "freq_minus_hz": 8.41228711e9,
        "vdiff_pk": 6.012345e-01,
        "t_first": 1.102512e-10,
    }
    assert read_log(CASES / "pnoise_good.log", "ISF_Q_MAX") == {"ISF_Q_MAX": 9.12e-14}


@pytest.mark.parametrize(
    "name, wanted, message",
    [
        ("pnoise_failed.log", "vdiff_pk",
         r"pnoise_failed\.log:9: the run failed: Error: measure  t_first  when\(WHEN\) : out of interval$"),
        ("pnoise_measure_failed.log", "t_first",
         r"pnoise_measure_failed\.log: t_first not found, the measure failed at line 8$"),
        ("pnoise_timestep.log", "tank_g",
         r"pnoise_timestep\.log:17: the run failed: doAnalyses: TRAN:  Timestep too small; time = 1\.236087e-08"),
        ("pnoise_no_op.log", "tank_g",
         r"pnoise_no_op\.log:16: the run failed: Warning: Operating point could not be found$"),
        ("pnoise_fatal.log", "tank_g", r"pnoise_fatal\.log:6: the run failed: OSDI\(fatal\) psp103va: "),
        ("pnoise_good.log", "freq_hz", r"pnoise_good\.log: freq_hz not found$"),
        ("pnoise_repeated.log", "vdiff_pk", r"pnoise_repeated\.log:13: vdiff_pk repeated \(first at line 6\)"),
        ("pnoise_garbled.log", "vdiff_pk", r"pnoise_garbled\.log:6: vdiff_pk: '6\.01x345e-01' is not a number"),
        ("pnoise_garbled.log", "t_first", r"pnoise_garbled\.log:7: t_first: nan is not a finite number"),
        ("pnoise_truncated.log", "t_first", r"pnoise_truncated\.log:9: t_first has no value"),
        ("pnoise_cut.log", "freq_minus_hz", r"pnoise_cut\.log:19: no newline at the end, so the file may be cut short"),
        ("pnoise_latin1.log", "freq_plus_hz", r"pnoise_latin1\.log:5: byte 0xb0 is not UTF-8"),
        ("pnoise_overflow.log", "freq_plus_hz",
         r"pnoise_overflow\.log:18: freq_plus_hz: 8\.41233519e999 lies beyond the float range"),
        ("pnoise_inf.log", "freq_plus_hz", r"pnoise_inf\.log:18: freq_plus_hz: inf is not a finite number"),
        ("pnoise_absent.log", "t_first", r"pnoise_absent\.log: file not found"),
    ],
)
def test_bad_logs(name, wanted, message):
    with pytest.raises(ReadError, match=message):
        read_log(CASES / name, [wanted])


def test_log_with_a_recovered_singular_matrix_reads():
    assert read_log(CASES / "pnoise_recovered.log", "tank_g") == {"tank_g": 1.52e-3}


def test_log_with_an_unrecovered_singular_matrix_fails(tmp_path):
    text = (CASES / "pnoise_recovered.log").read_text()
    log = tmp_path / "unrecovered.log"
    log.write_text(text.replace("Note: Dynamic gmin stepping completed\n", ""))
    with pytest.raises(ReadError, match=r"unrecovered\.log:8: the run failed: Warning: singular matrix"):
        read_log(log, "tank_g")
    log.write_text(text + "Warning: singular matrix:  check node xtop.dp\n\ntran simulation(s) aborted\n")
    with pytest.raises(ReadError, match=r"unrecovered\.log:24: the run failed: Warning: singular matrix"):
        read_log(log, "tank_g")


@pytest.mark.parametrize(
    "line",
    [
        "Error: no such vector v(xtop.dq)",
        "   error on line 12 of the deck",
        "tran: error: unknown option",
        "tran simulation(s) aborted",
        "doAnalyses: TRAN:  TIMESTEP TOO SMALL",
        "no such vector v(xtop.dq)",
        "Fatal error",
        "Error: measure  t90  when(WHEN) : out of interval",
        "Warning: the OPERATING POINT could not be found",
    ],
)
def test_log_with_a_failure_line_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"tank_g = 1.52e-03\n\n{line}\n")
    with pytest.raises(ReadError, match=rf"run\.log:3: the run failed: {re.escape(line.strip())}$"):
        read_log(log, "tank_g")


def test_command_line_frequency(capsys):
    assert main(["frequency", str(CASES / "pnoise_sine.txt"), "v(dp,dn)", "--crossings", "10"]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "freq_hz"
    assert float(value) == pytest.approx(8.5e9, rel=1e-6)


def test_command_line_error_names_the_file(capsys):
    assert main(["frequency", str(CASES / "pnoise_truncated.txt"), "v(dp,dn)"]) == 1
    assert "pnoise_truncated.txt:42:" in capsys.readouterr().err


def test_command_line_too_few_crossings(capsys):
    assert main(["frequency", str(CASES / "pnoise_sine.txt"), "v(dp,dn)"]) == 1
    assert "v(dp,dn): 12 rising crossings, 50 needed" in capsys.readouterr().err
