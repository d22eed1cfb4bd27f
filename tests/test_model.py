import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import lo, model
from pnoise import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SOURCES = [ROOT / "model" / "lo_model_tb.sv", ROOT / "model" / "lo_model.sv"]


def run_testbench(sources, folder):
    binary = folder / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                          timeout=120).stdout


def test_icarus_is_installed():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed by the model"


def test_testbench_passes(tmp_path):
    output = run_testbench(SOURCES, tmp_path)
    assert "lo_model_tb: pass" in output
    assert "error" not in output


def test_testbench_catches_unknown_clock(tmp_path):
    copy = tmp_path / "copy"
    (copy / "model").mkdir(parents=True)
    for source in SOURCES:
        shutil.copy(source, copy / "model" / source.name)
    patch = ROOT / "tests" / "faults" / "model_clock_unknown.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    output = run_testbench([copy / "model" / source.name for source in SOURCES], tmp_path)
    assert "lo_model_tb: pass" not in output
    assert "unknown output after enable" in output


def test_spice_numbers():
    assert model.spice_number("55.454p") == pytest.approx(55.454e-12)
    assert model.spice_number("1n") == pytest.approx(1e-9)
    assert model.spice_number("0.1") == pytest.approx(0.1)
    with pytest.raises(lo.BenchError):
        model.spice_number("12x")


def test_transformer_of_the_product():
    inductance = model.transformer_inductance()
    # halves of 55.454 pH and 221.82 pH with k 0.1 between halves and 0.5475 + 0.2775 across
    assert inductance[0, 0] == pytest.approx(2 * 55.454e-12 * 1.1)
    assert inductance[1, 1] == pytest.approx(2 * 221.82e-12 * 1.1)
    assert inductance[0, 1] == pytest.approx(2 * 0.825 * np.sqrt(55.454e-12 * 221.82e-12))


def test_transformer_element_drawn_backwards():
    inductance = model.transformer_inductance(CASES / "transformer_reversed.sp")
    assert inductance[0, 0] == pytest.approx(100e-12)
    # lp2 runs against the path, so its coupling to ls2 subtracts
    assert inductance[0, 1] == pytest.approx(0.0, abs=1e-18)


def test_transformer_missing_file(tmp_path):
    with pytest.raises(OSError):
        model.transformer_inductance(tmp_path / "none.sp")


def test_transformer_garbled(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(".subckt transformer dp dn pct gp gn sct\nlp1 dp p1 55.4q\n.ends\n")
    with pytest.raises(lo.BenchError):
        model.transformer_inductance(broken)


def test_bit_weights_known_answer():
    values = {code: 100 + 5 * (code & 1) + 10 * ((code >> 1) & 1) for code in range(4)}
    weights, residual = model.bit_weights(values, 2)
    assert weights == pytest.approx([100, 5, 10])
    assert residual == pytest.approx(0, abs=1e-9)


def parameters(**changes):
    base = {name: 0.0 for name in model.PARAMETER_ORDER}
    base.update(L_PRIMARY=100e-12, L_SECONDARY=400e-12, C_PRIMARY=300e-15, C_SECONDARY=200e-15,
                C_BANK=100e-15, C_BANK_BIT0=5e-15, C_BAND0=80e-15)
    base.update(changes)
    return base


def test_fundamental_of_uncoupled_tanks():
    # without coupling the lower of the two resonances: 400 pH with 380 fF against 100 pH with 300 fF
    f0 = model.fundamental(parameters(), band=0, code=0, trim=0)
    assert f0 == pytest.approx(1 / (2 * np.pi * np.sqrt(400e-12 * 380e-15)))


def test_fundamental_falls_with_code_and_band():
    p = parameters(L_MUTUAL=150e-12, C_MUTUAL=20e-15)
    assert model.fundamental(p, 0, 1, 0) < model.fundamental(p, 0, 0, 0)
    assert model.fundamental(p, 0, 0, 0) < model.fundamental(p, 1, 0, 0)


def test_band_offset_meets_target():
    p = parameters(L_MUTUAL=150e-12)
    target = 1.02 * model.fundamental(p, 1, 0, 0)
    offset = model.band_offset(p, 1, 0, 0, target)
    p["C_OFFSET_BAND1"] = offset
    assert model.fundamental(p, 1, 0, 0) == pytest.approx(target, rel=1e-9)
    assert offset < 0


def test_band_offset_out_of_reach():
    p = parameters()
    with pytest.raises(MeasurementError):
        model.band_offset(p, 1, 0, 0, 3 * model.fundamental(p, 1, 0, 0))


@pytest.mark.parametrize("first, second", [(1.002, 0.995), (0.995, 1.002)])
def test_largest_error_either_order(first, second):
    macro = {(0, 0): 25e9, (1, 31): 26e9}
    found = model.largest_error({(0, 0): 25e9 * first, (1, 31): 26e9 * second}, macro)
    expected = (1, 31) if abs(second - 1) > abs(first - 1) else (0, 0)
    assert found[0] == expected
    assert abs(found[1]) == pytest.approx(0.5)


def test_largest_error_missing_code():
    with pytest.raises(MeasurementError):
        model.largest_error({(0, 0): 25e9}, {(0, 0): 25e9, (0, 31): 24e9})


def test_overlap_and_order():
    frequencies = {(0, 0): 26.0, (0, 31): 24.0, (1, 0): 28.0, (1, 31): 25.5}
    assert model.overlap(frequencies, [(0, 0), (0, 31)], [(1, 0), (1, 31)]) == pytest.approx(
        0.5 / 25.75 * 100)
    assert model.order(frequencies, [(0, 31), (0, 0)]) == ((0, 0), (0, 31))
