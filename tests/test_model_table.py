import pytest

from benches import model_table


def log_text(skip=None):
    lines = []
    for band in (0, 1):
        for code in range(32):
            lines.append(f"fmodel_b{band}_c{code}_ghz = {24 + band * 2 - code * 0.05:.4f}")
            if code in (0, 16, 31):
                lines.append(f"fmacro_b{band}_c{code}_ghz = {24.01 + band * 2 - code * 0.05:.4f}")
    lines.append("freq_error_pct = 0.04")
    return "\n".join(line for line in lines if not skip or not line.startswith(skip)) + "\n"


def test_rows_known_answer(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(log_text())
    rows = model_table.rows(model_table.figures(log), log)
    assert len(rows) == 64
    assert rows[0] == "0,0,24.00000,24.0100"
    assert rows[1] == "0,1,23.95000,"
    assert rows[32 + 31] == "1,31,24.45000,24.4600"


def test_missing_model_code_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(log_text(skip="fmodel_b1_c7_"))
    with pytest.raises(SystemExit):
        model_table.rows(model_table.figures(log), log)


def test_missing_macro_code_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(log_text(skip="fmacro_b0_c31_"))
    with pytest.raises(SystemExit):
        model_table.rows(model_table.figures(log), log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        model_table.figures(tmp_path / "command.log")
