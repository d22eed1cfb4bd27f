import numpy as np
import pytest

from benches import lo, noise

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"
F0 = 8.7e9


def phase_jumps(times, jumps, shifts):
    phase = np.zeros_like(times)
    for at, shift in zip(jumps, shifts):
        phase += np.where(times >= at, shift, 0.0)
    return phase


def test_impulse_shifts_recover_known_jumps():
    period = 1 / F0
    times = np.arange(0, 50e-9, 0.25e-12)
    jumps = 5e-9 + np.arange(16) * noise.IMPULSE_SPACING + 0.3 * period
    known = 4e-3 * np.sin(2 * np.pi * np.arange(16) / 16 + 0.5)
    volts = np.sin(2 * np.pi * F0 * times + phase_jumps(times, jumps, known))
    line = (0.0, period)
    shifts = noise.impulse_shifts(jumps, {"time": times, lo.DRAIN: volts}, line)
    # an advance in phase gives earlier crossings and a positive shift
    assert np.allclose(shifts, known, atol=2e-5)


def test_settled_phase_fits_period_and_start():
    period = 1 / F0
    times = np.arange(0, 20e-9, 0.3e-12)
    volts = np.sin(2 * np.pi * F0 * (times - 3e-12))
    fit = noise.settled_phase({"time": times, lo.DRAIN: volts}, (2e-9, 12e-9))
    assert fit["period"] == pytest.approx(period, rel=1e-6)
    first = 3e-12 + np.ceil((2e-9 - 3e-12) / period) * period
    assert fit["crossing"] == pytest.approx(first, abs=0.05e-12)


def test_settled_phase_needs_its_crossings():
    times = np.arange(0, 20e-9, 0.3e-12)
    volts = np.sin(2 * np.pi * F0 * times)
    with pytest.raises(Exception, match="50 needed"):
        noise.settled_phase({"time": times, lo.DRAIN: volts}, (2e-9, 6e-9), noise.REFERENCE_CROSSINGS)
    with pytest.raises(Exception, match="25 needed"):
        noise.settled_phase({"time": times, lo.DRAIN: volts}, (2e-9, 4.5e-9))


def test_steps_hold_each_level_until_the_next():
    points = noise.steps([(0.0, 0.5), (10e-9, 1.0), (20e-9, -1.0)], edge=1e-12)
    assert points[0] == (0.0, 0.5)
    assert points[1:3] == [(10e-9, 0.5), (10e-9 + 1e-12, 1.0)]
    assert points[3:] == [(20e-9, 1.0), (20e-9 + 1e-12, -1.0)]


def test_pwl_refuses_times_that_do_not_increase():
    with pytest.raises(lo.BenchError, match="do not increase"):
        lo.pwl([(0.0, 0.0), (1e-9, 1.0), (1e-9, 0.0)])


def test_gate_sources_patch_only_the_pair_devices(tmp_path):
    target = tmp_path / "cells.sp"
    assert noise.gate_sources(CASES / "noise_pair_cells.sp", target) == 4
    text = target.read_text()
    assert text.count("dp g1 vss vss") == 2 and text.count("dn g2 vss vss") == 2
    assert "vflicker1 g1 gn" in text and "vflicker2 g2 gp" in text
    assert "xrep vb vb vss vss" in text
    assert "xm9 a gn vss vss" in text
    assert "xbias sct vref vdd vss bias" in text


def test_gate_sources_find_the_pair_in_a_flat_core(tmp_path):
    target = tmp_path / "cells.sp"
    assert noise.gate_sources(CASES / "noise_core_flat.sp", target) == 3
    text = target.read_text()
    assert "xm1 dp g1 vss vss" in text and "xm2 vss g1 dp vss" in text and "xm3 dn g2 vss vss" in text
    assert "xm4 vss vss vss vss" in text
    assert "vflicker1 g1 gn" in text


def test_gate_sources_fail_without_a_pair(tmp_path):
    source = tmp_path / "cells.sp"
    source.write_text(".subckt bank a b\n.ends bank\n")
    with pytest.raises(lo.BenchError, match="no .subckt pair"):
        noise.gate_sources(source, tmp_path / "out.sp")


def test_seed_noise_stops_and_repeats_with_its_seed():
    first = lo.seed_noise(5e-6, seed=3)
    again = lo.seed_noise(5e-6, seed=3)
    other = lo.seed_noise(5e-6, seed=4)
    assert first == again and first != other
    assert first[-1][1] == 0.0
    values = np.array([value for _, value in first[1:-1:2]])
    assert np.std(values) == pytest.approx(5e-6, rel=0.1)


def test_window_frequency_refuses_a_core_that_is_not_running():
    times = np.arange(0, 10e-9, 0.3e-12)
    quiet = 1e-4 * np.sin(2 * np.pi * F0 * times)
    with pytest.raises(Exception, match="not running"):
        noise.window_frequency({"time": times, lo.DRAIN: quiet}, (1e-9, 9e-9), "quiet")
    running = 0.3 * np.sin(2 * np.pi * F0 * times)
    assert noise.window_frequency({"time": times, lo.DRAIN: running}, (1e-9, 9e-9), "running") == \
        pytest.approx(F0, rel=1e-6)


def side_windows(k1, k2, spread=1e3):
    base = 8.1e9
    step = noise.STEP_V
    return {"a": base, "b": base + spread,
            "differential+": base + (k1 - k2) * step, "differential-": base - (k1 - k2) * step}


@pytest.mark.parametrize("k1, k2", [(-4.0e8, -3.0e8), (-3.0e8, -4.0e8)])
def test_side_sensitivities_recover_unequal_sides(k1, k2, capsys):
    found = noise.side_sensitivities(k1 + k2, side_windows(k1, k2), 0)
    assert found == pytest.approx((k1, k2), rel=1e-9)


def test_balanced_sides_take_the_resolution_as_their_difference(capsys):
    common = -7.0e8
    found = noise.side_sensitivities(common, side_windows(common / 2, common / 2, spread=2e3), 1)
    bound = noise.RESOLUTION * 2e3 / (2 * noise.STEP_V)
    assert found == pytest.approx(((common + bound) / 2, (common - bound) / 2), rel=1e-9)
    assert found[0] ** 2 + found[1] ** 2 > common ** 2 / 2
    assert "kdiff_bound_b1_mhz_per_v" in capsys.readouterr().out


def test_schedule_offset_holds_both_gates_through_every_step():
    plan = noise.Schedule(1 / 8e9, 3, offset=0.06)
    plan.window("a", 0.0)
    plan.gates("common+", noise.STEP_V, noise.STEP_V)
    plan.trim(4)
    first = noise.steps(plan.flicker[1])
    assert first[0] == (0.0, 0.06)
    assert [value for _, value in first[1:]] == pytest.approx([0.06, 0.07, 0.07, 0.06])


def check_windows(at_table, again, neighbour_values, spread=100.0):
    """Window frequencies that give the stated common-gate sensitivities (Hz/V)."""
    base = 8.1e9
    step = noise.STEP_V
    windows = {"a": base, "b": base + spread}
    for suffix, value in [("", at_table), (" again", again)] + [(f" at {c}", v) for c, v in neighbour_values]:
        windows["common+" + suffix] = base + value * step
        windows["common-" + suffix] = base - value * step
    return windows


@pytest.mark.parametrize("better", [5, 7])
def test_trim_check_fails_on_a_clearly_better_neighbour(better, capsys):
    values = {5: -7.0e8, 7: -7.0e8, better: -6.5e8}
    f = check_windows(-7.0e8, -7.01e8, [(5, values[5]), (7, values[7])])
    with pytest.raises(lo.BenchError, match=f"trim {better} has a smaller"):
        noise.trim_check(0, 6, f)


def test_trim_check_takes_the_repeat_scatter_as_its_resolution(capsys):
    f = check_windows(-7.3e8, -7.2e8, [(5, -7.1e8), (7, -7.35e8)])
    noise.trim_check(1, 6, f)
    out = capsys.readouterr().out
    assert "trim_resolution_b1_mhz_per_v = 30" in out
    with pytest.raises(lo.BenchError, match="trim 5 has a smaller"):
        noise.trim_check(1, 6, check_windows(-7.3e8, -7.29e8, [(5, -7.1e8), (7, -7.35e8)]))


def test_impulse_points_carry_the_charge():
    points = np.array(noise.impulse_points([1e-9, 3e-9], charge=50e-15, width=1e-12, edge=1e-13))
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(2 * 50e-15, rel=1e-9)
    # one pulse alone, later start: the same charge, and no current outside its width
    single = np.array(noise.impulse_points([5e-9], charge=20e-15, width=2e-12, edge=2e-13))
    assert np.trapezoid(single[:, 1], single[:, 0]) == pytest.approx(20e-15, rel=1e-9)
    assert single[1, 1] == 0 and single[-1, 1] == 0 and single[1, 0] == 5e-9


@pytest.mark.parametrize("code, neighbours", [(16, [6]), (0, [6, 5]), (31, [])])
def test_perturbation_run_keeps_its_bank_code_past_the_neighbours(tmp_path, monkeypatch, code, neighbours):
    netlist = tmp_path / "cells.sp"
    netlist.write_text("@offset@ @flicker1@ @flicker2@\n")
    seen = {}

    def run_macro(name, band, trim, kick, extra, stop, patched, folder, bank_code):
        seen["code"] = bank_code
        seen["trims"] = trim
        return {}

    monkeypatch.setattr(noise, "run_macro", run_macro)
    monkeypatch.setattr(noise, "window_frequency", lambda columns, window, label: 8e9)
    noise.perturbation_run(0, 7, netlist, True, neighbours, folder=tmp_path, repeat=bool(neighbours),
                           code=code)
    assert seen["code"] == code
    assert [trim for _, trim in seen["trims"]] == [7, *neighbours] + ([7] if neighbours else [])
