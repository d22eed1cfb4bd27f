import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import lo, model
from pnoise import MeasurementError, read_table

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


# start-up growth

def tank_loop(frequencies, f0=8.5e9, gain=1.4, q=12.0):
    return gain / (1 + 1j * q * (frequencies / f0 - f0 / frequencies))


def test_growth_rate_of_one_tank():
    frequencies = np.linspace(6e9, 11e9, 501)
    rate, pole = model.growth_rate(frequencies, tank_loop(frequencies))
    # 1 - L(s) = 0 at s = w0 ((A - 1) / 2Q +- j sqrt(1 - ((A - 1) / 2Q)^2))
    damping = 0.4 / 24
    assert rate == pytest.approx(2 * np.pi * 8.5e9 * damping, rel=1e-6)
    assert pole == pytest.approx(8.5e9 * np.sqrt(1 - damping ** 2), rel=1e-6)


def test_growth_rate_below_unity_gain_is_negative():
    frequencies = np.linspace(6e9, 11e9, 501)
    rate, _ = model.growth_rate(frequencies, tank_loop(frequencies, gain=0.8))
    assert rate == pytest.approx(-2 * np.pi * 8.5e9 * 0.2 / 24, rel=1e-6)


def test_growth_rate_without_zero_phase_fails():
    frequencies = np.linspace(6e9, 7e9, 101)
    with pytest.raises(MeasurementError, match="never falls through zero"):
        model.growth_rate(frequencies, tank_loop(frequencies))


def test_growth_rate_on_a_coarse_sweep_fails():
    frequencies = np.linspace(6e9, 11e9, 21)
    with pytest.raises(MeasurementError, match="at least 5 needed"):
        model.growth_rate(frequencies, tank_loop(frequencies))


def test_growth_rate_of_a_recorded_loop():
    # band 0 code 31 at tt; the first-order rate ln|L| / (-dphi/dw) at the zero-phase point is 0.803/ns
    columns = read_table(CASES / "model_growth_b0_c31.txt", ["loop_re", "loop_im"])
    rate, pole = model.growth_rate(columns["frequency"], columns["loop_re"] + 1j * columns["loop_im"])
    assert rate == pytest.approx(0.803e9, rel=0.05)
    assert pole == pytest.approx(7.80e9, rel=0.01)


def test_growth_cases_set_every_pin():
    text, tables = model.growth_cases({0: 7, 1: 2}, 1.2, Path("/run"))
    assert sorted(tables) == [(band, code) for band in (0, 1) for code in lo.EDGE_CODES]
    cases = text.split("destroy $curplot")[:-1]
    assert len(cases) == 6
    # band 1 code 16 trim 2
    case = cases[4].splitlines()
    assert "alter vband dc = 1.2000" in case
    assert "alter vcode4 dc = 1.2000" in case
    assert "alter vcode0 dc = 0.0000" in case
    assert "alter vtrim1 dc = 1.2000" in case
    assert "alter vtrim0 dc = 0.0000" in case
    assert sum(line.startswith("alter ") for line in case) == 9
    assert f"wrdata {Path('/run') / 'model_growth_b1_c16.txt'} loop_re loop_im" in case


def test_growth_deck_renders(tmp_path):
    text, _ = model.growth_cases({0: 7, 1: 7}, 1.2, tmp_path)
    deck = lo.render(model.GROWTH_TEMPLATE, tmp_path / "deck.sp", {
        "header": "h.spice", "netlist": "c.spice", "root": ROOT, "cases": text,
        "pins": "\n".join(f"v{pin} {pin} 0 0" for pin in lo.pin_levels(0, 0, 0))})
    lines = deck.read_text().splitlines()
    assert "xpair dp dn ta tb sct pct_sw vref en vdd 0 pair" in lines
    assert "xbank sp sn code0 code1 code2 code3 code4 band vref vdd 0 bank" in lines
    assert sum(line.startswith("v") and line.endswith(" 0 0") for line in lines) == 9


def rates_and_times(base=4e-9, slope=5.0):
    rates = {(0, 0): 1.2e9, (0, 16): 0.95e9, (0, 31): 0.79e9,
             (1, 0): 1.8e9, (1, 16): 1.46e9, (1, 31): 1.22e9}
    return rates, {key: base + slope / rate for key, rate in rates.items()}


def test_start_delays_known_answer():
    rates, times = rates_and_times()
    delays = model.start_delays(rates, {(0, 31): times[0, 31], (1, 0): times[1, 0]})
    assert sorted(delays) == sorted(rates)
    for key in rates:
        assert delays[key] == pytest.approx(times[key], rel=1e-12)


def test_start_delays_pass_through_the_runs():
    rates, _ = rates_and_times()
    delays = model.start_delays(rates, {(0, 31): 11.3e-9, (1, 0): 9.9e-9})
    assert delays[0, 31] == pytest.approx(11.3e-9, rel=1e-12)
    assert delays[1, 0] == pytest.approx(9.9e-9, rel=1e-12)
    assert 9.9e-9 < delays[1, 16] < delays[0, 16] < 11.3e-9


def test_start_delays_without_growth_fail():
    rates, times = rates_and_times()
    rates[0, 16] = -0.1e9
    with pytest.raises(MeasurementError, match="does not start"):
        model.start_delays(rates, {(0, 31): times[0, 31], (1, 0): times[1, 0]})


def test_start_delays_from_alike_codes_fail():
    rates, times = rates_and_times()
    rates[1, 0] = rates[0, 31]
    with pytest.raises(MeasurementError, match="grow alike"):
        model.start_delays(rates, {(0, 31): times[0, 31], (1, 0): times[1, 0]})


def test_start_delays_need_two_runs():
    rates, times = rates_and_times()
    with pytest.raises(lo.BenchError):
        model.start_delays(rates, {(0, 31): times[0, 31]})


# kicked runs

def sine(frequency, amplitude, stop=16e-9, step=1e-12):
    time = np.arange(0, stop, step)
    return time, amplitude(time) * np.sin(2 * np.pi * frequency * time + 0.3)


def test_settled_frequency_known_answer():
    time, drains = sine(8.3e9, lambda t: 0.8 + 0 * t)
    assert model.settled_frequency(time, drains, "drains") == pytest.approx(8.3e9, rel=1e-6)


def test_settled_frequency_of_a_growing_swing_fails():
    time, drains = sine(8.3e9, lambda t: 0.4 * np.exp(t / 10e-9))
    with pytest.raises(MeasurementError, match="not settled"):
        model.settled_frequency(time, drains, "drains")


def test_settled_frequency_of_a_dead_core_fails():
    time, drains = sine(8.3e9, lambda t: 0.01 + 0 * t)
    with pytest.raises(MeasurementError, match="not running"):
        model.settled_frequency(time, drains, "drains")


def test_settled_frequency_of_a_short_run_fails():
    time, drains = sine(8.3e9, lambda t: 0.8 + 0 * t, stop=5e-9)
    with pytest.raises(MeasurementError, match="52 needed"):
        model.settled_frequency(time, drains, "drains")
