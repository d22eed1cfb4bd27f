import numpy as np
import pytest

from benches import function, lo, pushing, startup, stress
from pnoise import MeasurementError

F0 = 8.5e9
TIME = np.arange(0, 36e-9, 0.5e-12)


def drains(amplitude):
    return amplitude * np.sin(2 * np.pi * F0 * TIME)


def output(amplitude):
    return amplitude * np.sin(2 * np.pi * 3 * F0 * TIME)


def growing():
    # the swing is still rising by half across the last 7 ns
    return drains(1.0) * np.clip(0.05 + TIME / 36e-9 * 0.3, 0, None)


def stress_nodes(drain_swing):
    swing = drain_swing / 2
    return {"dp": 1.2 + swing, "dn": 1.2 - swing, "gp": 1.0 + 2 * swing, "gn": 1.0 - 2 * swing,
            "c1p": 1.2 + 0 * TIME, "c1n": 1.2 + 0 * TIME, "c2p": 1.2 + 0 * TIME,
            "c2n": 1.2 + 0 * TIME, "e1": 0.2 + 0 * TIME, "e2": 0.2 + 0 * TIME}


def test_function_prints_the_third_harmonic_of_a_running_core():
    # 0.2 V peak into 50 ohm is 10 log10(0.4 mW / 1 mW) dBm
    assert function.output_power(TIME, drains(0.5), output(0.2), 0) == pytest.approx(-3.98, abs=0.05)


@pytest.mark.parametrize("swing", [drains(1e-3), growing()], ids=["dead", "growing"])
def test_function_fails_on_a_core_that_is_not_running_and_steady(swing):
    # a self-oscillating buffer would still put power at rf_out
    with pytest.raises(MeasurementError):
        function.output_power(TIME, swing, output(0.2), 0)


def test_startup_times_a_running_core():
    rise = np.clip((TIME - 1.025e-9) / 10e-9, 0, 1)
    elapsed = startup.start_time(TIME, drains(0.5) * rise, output(0.2) * rise, "rising")
    # the envelope is read in windows of two fundamental periods, which set the resolution
    assert elapsed == pytest.approx(9e-9, abs=startup.PERIODS / F0)


def test_startup_envelope_ignores_the_fundamental_at_the_output():
    # the fundamental 20 dB under the third harmonic, at a frequency whose period does not divide
    # a fixed window, moved the peak-to-peak of each window by 8% and read as not settled
    rise = np.clip((TIME - 1.025e-9) / 10e-9, 0, 1)
    f0 = 9.24e9
    drain = 0.5 * np.sin(2 * np.pi * f0 * TIME) * rise
    out = (0.2 * np.sin(2 * np.pi * 3 * f0 * TIME) + 0.02 * np.sin(2 * np.pi * f0 * TIME)) * rise
    elapsed = startup.start_time(TIME, drain, out, "feedthrough")
    assert elapsed == pytest.approx(9e-9, abs=startup.PERIODS / f0)


@pytest.mark.parametrize("swing", [drains(1e-3), growing()], ids=["dead", "growing"])
def test_startup_fails_on_a_core_that_is_not_running_and_steady(swing):
    # a dead core's small rf_out envelope settles at once, which read as 0.055 ns
    with pytest.raises(MeasurementError):
        startup.start_time(TIME, swing, output(1e-3), "dead")


def test_stress_reads_a_running_core():
    pair, npn = stress.terminal_figures(TIME, stress_nodes(drains(0.8)), "running")
    # the gate peak, 1.0 V of bias and twice the 0.4 V drain amplitude, is the largest terminal
    assert pair == pytest.approx(1.8, abs=0.01)
    assert npn == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("swing", [drains(1e-3), growing()], ids=["dead", "growing"])
def test_stress_fails_on_a_core_that_is_not_running_and_steady(swing):
    with pytest.raises(MeasurementError):
        stress.terminal_figures(TIME, stress_nodes(swing), "dead")


def test_steady_tail_takes_only_the_end_of_the_run():
    late = drains(0.4) * (TIME > 20e-9)
    assert lo.steady_tail(TIME, late, 7e-9, "late") == pytest.approx(0.4, rel=0.01)


def test_switch_figures_take_every_terminal_pair_and_the_lowest_node():
    # drain 1.0 + 0.3 sin, source 1.0 - 0.3 sin, gate at 0: the drain-to-gate pair peaks at 1.3 V,
    # and the trim switches' sources on vss are the lowest nodes
    swing = 0.3 * np.sin(2 * np.pi * F0 * TIME)
    nodes = {}
    for name, (drain, gate, source) in stress.SWITCHES.items():
        nodes[drain], nodes[gate] = 1.0 + swing, 0 * TIME
        if source != "0":
            nodes[source] = 1.0 - swing
    largest, lowest = stress.switch_figures(nodes)
    assert largest == pytest.approx(1.3, abs=1e-3)
    assert lowest == pytest.approx(0.0, abs=1e-3)


def pushing_columns(drain):
    return {"time": TIME, lo.DRAIN: drain, pushing.GATE_BIAS: 0.97 + 0 * TIME}


@pytest.mark.parametrize("frequency", [6.3e9, 7.57e9, 9.4e9])
def test_pushing_fits_its_window_down_to_the_lowest_frequency(frequency):
    # 7.57 GHz is band 0 code 31 at ss_cold
    fitted, bias = pushing.settled(pushing_columns(0.6 * np.sin(2 * np.pi * frequency * TIME)), "steady")
    assert fitted == pytest.approx(frequency, rel=1e-6)
    assert bias == pytest.approx(0.97)


@pytest.mark.parametrize("swing", [drains(1e-3), growing()], ids=["dead", "growing"])
def test_pushing_fails_on_a_core_that_is_not_running_and_steady(swing):
    with pytest.raises(MeasurementError):
        pushing.settled(pushing_columns(swing), "dead")
