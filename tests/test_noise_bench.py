import shutil
import subprocess

import numpy as np
import pytest

from benches import lo, noise, restart, thermal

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
    jumps = 5e-9 + np.arange(16) * thermal.IMPULSE_SPACING + 0.3 * period
    known = 4e-3 * np.sin(2 * np.pi * np.arange(16) / 16 + 0.5)
    volts = np.sin(2 * np.pi * F0 * times + phase_jumps(times, jumps, known))
    line = (0.0, period)
    shifts = thermal.impulse_shifts(jumps, {"time": times, lo.DRAIN: volts}, line)
    # an advance in phase gives earlier crossings and a positive shift
    assert np.allclose(shifts, known, atol=2e-5)


def test_impulse_times_sit_one_sixteenth_period_apart_after_a_crossing():
    period = 1 / F0
    crossing = -37e-12
    times = thermal.impulse_times(F0, crossing, 3e-9)
    phases = ((times - crossing) / period) % 1
    assert phases == pytest.approx(np.arange(16) / 16, abs=1e-9)
    earliest = 3e-9 + np.arange(16) * thermal.IMPULSE_SPACING
    assert np.all(times >= earliest) and np.all(times < earliest + 2 * period)
    # the other direction of a late crossing gives the same phases
    later = thermal.impulse_times(F0, crossing + 5 * period, 3e-9)
    assert later == pytest.approx(times, abs=1e-15)


def test_reference_line_fits_period_and_start():
    period = 1 / F0
    times = np.arange(0, 20e-9, 0.3e-12)
    volts = np.sin(2 * np.pi * F0 * (times - 3e-12))
    start, fitted = thermal.reference_line({"time": times, lo.DRAIN: volts}, (2e-9, 12e-9))
    assert fitted == pytest.approx(period, rel=1e-6)
    first = 3e-12 + np.ceil((2e-9 - 3e-12) / period) * period
    assert start == pytest.approx(first, abs=0.05e-12)


def test_reference_line_needs_its_crossings():
    times = np.arange(0, 20e-9, 0.3e-12)
    volts = np.sin(2 * np.pi * F0 * times)
    with pytest.raises(Exception, match="25 needed"):
        thermal.reference_line({"time": times, lo.DRAIN: volts}, (2e-9, 4.5e-9))


def test_impulse_points_carry_the_charge():
    points = np.array(thermal.impulse_points([1e-9, 3e-9], charge=50e-15, width=1e-12, edge=1e-13))
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(2 * 50e-15, rel=1e-9)
    # one pulse alone, later start: the same charge, and no current outside its width
    single = np.array(thermal.impulse_points([5e-9], charge=20e-15, width=2e-12, edge=2e-13))
    assert np.trapezoid(single[:, 1], single[:, 0]) == pytest.approx(20e-15, rel=1e-9)
    assert single[1, 1] == 0 and single[-1, 1] == 0 and single[1, 0] == 5e-9


def test_pwl_refuses_times_that_do_not_increase():
    with pytest.raises(lo.BenchError, match="do not increase"):
        lo.pwl([(0.0, 0.0), (1e-9, 1.0), (1e-9, 0.0)])


# slow sources in the cells

def test_source_cells_patch_the_pair_the_generator_and_the_feed(tmp_path):
    target = tmp_path / "cells.sp"
    assert restart.source_cells(CASES / "noise_pair_cells.sp", target) == 4
    text = target.read_text()
    assert text.count("dp g1 vss vss") == 2 and text.count("dn g2 vss vss") == 2
    assert "vflicker1 g1 gn dc {base_g1}" in text and "vflicker2 g2 gp dc {base_g2}" in text
    assert "xbias sct vref_bias vdd vss bias" in text and "vvref vref vref_bias" in text
    assert "xhp pct_feed hg vdd vdd" in text and "vdrain pct_sw pct_feed" in text
    assert "xrep vb vb vss vss" in text
    assert "xm9 a gn vss vss" in text
    # the sources step by .param after the restart's hold
    assert "{step_time}" in text and "{base_drain + step_drain}" in text


def test_source_cells_fail_on_a_flat_core_without_its_generator(tmp_path):
    with pytest.raises(lo.BenchError, match="gate-bias generators"):
        restart.source_cells(CASES / "noise_core_flat.sp", tmp_path / "cells.sp")


def test_source_cells_fail_without_a_pair(tmp_path):
    source = tmp_path / "cells.sp"
    source.write_text(".subckt bank a b\n.ends bank\n")
    with pytest.raises(lo.BenchError, match="no .subckt pair"):
        restart.source_cells(source, tmp_path / "out.sp")


def test_source_params_set_base_and_step_of_each_source():
    line = restart.source_params({"vref": 0.01}, {"g1": -0.01})
    assert "base_vref=1.000000e-02" in line and "step_g1=-1.000000e-02" in line
    assert "base_g1=0.000000e+00" in line and "step_drain=0.000000e+00" in line
    with pytest.raises(lo.BenchError, match="no slow source"):
        restart.source_params({"sct": 0.01})


# saved states

def write_raw(path, names, values, flags="real", cut=0):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    header += [f"\t{number}\t{name}\t{'time' if number == 0 else 'voltage'}"
               for number, name in enumerate(names)]
    data = np.asarray(values, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


def test_read_raw_gives_each_vector(tmp_path):
    times = np.linspace(0, 1e-9, 11)
    values = np.column_stack([times, np.sin(times * 1e9), 2 * times])
    found = restart.read_raw(write_raw(tmp_path / "a.raw", ["time", "v(a)", "i(l.x.l1)"], values))
    assert found["v(a)"] == pytest.approx(np.sin(times * 1e9))
    assert found["i(l.x.l1)"] == pytest.approx(2 * times)


@pytest.mark.parametrize("change, message", [
    ({"cut": 8}, "cut short"),
    ({"flags": "complex"}, "a real plot expected"),
])
def test_read_raw_refuses_damaged_files(tmp_path, change, message):
    times = np.linspace(0, 1e-9, 11)
    values = np.column_stack([times, times])
    path = write_raw(tmp_path / "a.raw", ["time", "v(a)"], values, **change)
    with pytest.raises(lo.BenchError, match=message):
        restart.read_raw(path)


def test_read_raw_refuses_a_missing_file_and_text(tmp_path):
    with pytest.raises(lo.BenchError, match="not found"):
        restart.read_raw(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n 0 0\n")
    with pytest.raises(lo.BenchError, match="not a binary raw"):
        restart.read_raw(tmp_path / "text.raw")


@pytest.mark.skipif(not shutil.which("ngspice"), reason="ngspice is needed to write a raw file")
def test_read_raw_reads_what_ngspice_writes(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("rc charge\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.tran 1p 3n 1n\n.save all\n"
                    ".control\nrun\nwrite rc.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True)
    found = restart.read_raw(tmp_path / "rc.raw")
    assert found["time"][0] >= 1e-9 and found["time"][-1] == pytest.approx(3e-9)
    # a step into 1 kohm and 1 pF from the operating point stays at 1 V
    assert found["v(b)"] == pytest.approx(1.0, abs=1e-6)


def state_vectors():
    times = np.arange(0, 1e-9, 1e-12)
    return {"time": times, "v(xtop.dp)": np.sin(2 * np.pi * F0 * times),
            "v(n.xtop.xm1.nsg13_hv_nmos#gp)": times, "v(q.xtop.q1#collci)": times,
            **{f"i(l.{path}.l1)": times * 0 + 1e-3 for path in restart.COIL_INSTANCES}}


def test_state_holds_every_circuit_node_and_coil_but_no_device_node():
    state = restart.state_at(state_vectors(), 0.5e-9, "state")
    assert list(state["nodes"]) == ["xtop.dp"]
    assert state["time"] == pytest.approx(0.5e-9)
    assert state["nodes"]["xtop.dp"][0] == pytest.approx(np.sin(2 * np.pi * F0 * 0.5e-9), abs=1e-9)
    assert len(state["nodes"]["xtop.dp"]) == len(state["grid"])
    assert state["grid"][-1] == pytest.approx(restart.HOLD)
    assert state["coils"]["ic_transformer_l1"] == 1e-3 and len(state["coils"]) == 5


def test_state_needs_its_hold_and_every_coil():
    with pytest.raises(lo.BenchError, match="of trajectory needed"):
        restart.state_at(state_vectors(), 0.95e-9, "late")
    vectors = state_vectors()
    del vectors["i(l.xtop.xcore.xfeed.l1)"]
    with pytest.raises(lo.BenchError, match="feed_coil"):
        restart.state_at(vectors, 0.5e-9, "no feed")


def test_state_lines_set_ic_and_hold_each_node():
    state = restart.state_at(state_vectors(), 0.5e-9, "state")
    text = restart.state_lines(state)
    assert ".ic v(xtop.dp)=" in text and ".param ic_feed_coil_l1=1.0000000000e-03" in text
    assert "bhold0 xtop.dp 0 i=v(holdctl)*(v(xtop.dp)-v(hold0))" in text
    assert f"vholdctl holdctl 0 pwl(0 {restart.HOLD_CONDUCTANCE} {restart.HOLD:.4e} 0)" in text


def test_coil_copies_take_each_current_from_a_param(tmp_path):
    transformer, buffer_coils = restart.coil_copies(tmp_path, "settle")
    assert transformer.name == "settle_transformer.sp"
    text = transformer.read_text()
    assert "lp1 dp p1 55.454p ic={ic_transformer_lp1}" in text
    assert "l1 a n1 1n ic={ic_feed_coil_l1}" in text
    assert "l1 pct n1 {ltap} ic={ic_tap_return_l1}" in text
    assert "ic={ic_balun_ls}" in buffer_coils.read_text()
    assert "kpp lp1 lp2 0.1\n" in text


# sensitivities

def test_window_frequency_refuses_a_core_that_is_not_running():
    times = np.arange(0, 10e-9, 0.3e-12)
    quiet = 1e-4 * np.sin(2 * np.pi * F0 * times)
    with pytest.raises(Exception, match="not running"):
        noise.window_frequency({"time": times, lo.DRAIN: quiet}, "quiet")
    running = 0.3 * np.sin(2 * np.pi * F0 * times)
    assert noise.window_frequency({"time": times, lo.DRAIN: running}, "running") == \
        pytest.approx(F0, rel=1e-6)


def side_windows(k1, k2, spread=1e3):
    base = 8.1e9
    step = noise.STEP_V
    return {"a": base, "b": base + spread,
            "common+": base + (k1 + k2) * step, "common-": base - (k1 + k2) * step,
            "differential+": base + (k1 - k2) * step, "differential-": base - (k1 - k2) * step}


@pytest.mark.parametrize("k1, k2", [(-4.0e8, -3.0e8), (-3.0e8, -4.0e8)])
def test_pair_sensitivities_recover_unequal_sides(k1, k2, capsys):
    found = noise.pair_sensitivities(side_windows(k1, k2), "b0")
    assert found == pytest.approx((k1 + k2, k1, k2), rel=1e-9)


def test_balanced_sides_take_the_resolution_as_their_difference(capsys):
    common = -7.0e8
    found = noise.pair_sensitivities(side_windows(common / 2, common / 2, spread=2e3), "b1")
    bound = noise.RESOLUTION * 2e3 / (2 * noise.STEP_V)
    assert found == pytest.approx((common, (common + bound) / 2, (common - bound) / 2), rel=1e-9)
    assert found[1] ** 2 + found[2] ** 2 > common ** 2 / 2
    assert "kdiff_bound_b1_mhz_per_v" in capsys.readouterr().out


@pytest.mark.parametrize("sign", [1, -1])
def test_slow_sensitivity_from_a_settled_pair(sign, capsys):
    f = {"a": 8.1e9, "b": 8.1e9 + 2e3}
    value, resolved = noise.slow_sensitivity(8.1e9 + sign * 0.7e6, 8.1e9, f, "vref")
    assert resolved and value == pytest.approx(sign * 0.7e6 / noise.STEP_V, rel=1e-9)


def test_unresolved_slow_sensitivity_takes_its_bound(capsys):
    f = {"a": 8.1e9, "b": 8.1e9 + 2e3}
    value, resolved = noise.slow_sensitivity(8.1e9 + 5e3, 8.1e9, f, "vref")
    assert not resolved and value == pytest.approx(noise.RESOLUTION * 2e3 / noise.STEP_V)
    assert "not resolved" in capsys.readouterr().err


def test_run_length_holds_the_step_settling_and_the_crossings():
    length = noise.run_length(8e9)
    assert length == pytest.approx(restart.STEP_TIME + noise.STEP_SETTLE + 53 / 8e9)
    assert noise.CROSSINGS == 50


def test_seed_noise_stops_and_repeats_with_its_seed():
    first = lo.seed_noise(5e-6, seed=3)
    again = lo.seed_noise(5e-6, seed=3)
    other = lo.seed_noise(5e-6, seed=4)
    assert first == again and first != other
    assert first[-1][1] == 0.0
    values = np.array([value for _, value in first[1:-1:2]])
    assert np.std(values) == pytest.approx(5e-6, rel=0.1)


# trim comparison

def comparison_windows(at_table, from_b, spread=100.0):
    base = 8.1e9
    step = noise.STEP_V
    return {"a": base, "b": base + spread, "common+ b": base + from_b * step,
            "common- b": base - from_b * step}


@pytest.mark.parametrize("better, other", [(5, 7), (7, 5)])
def test_trim_comparison_reports_a_better_neighbour_and_never_stops(monkeypatch, tmp_path, capsys,
                                                                     better, other):
    values = {better: -6.5e8, other: -7.2e8}

    class Settled:
        def __init__(self, trim):
            self.trim = trim

        def frequency(self):
            return 8.1e9

    monkeypatch.setattr(restart, "settle", lambda name, band, code, trim, *args, **kwargs: Settled(trim))
    monkeypatch.setattr(noise, "restarted", lambda settled, f0, name, state="a", step=None:
                        lambda: 8.1e9 + (1 if name == "common+" else -1) * values[settled.trim] * noise.STEP_V)
    noise.trim_comparison(0, 6, "cells", tmp_path, comparison_windows(-7.0e8, -7.01e8), -7.0e8, "b0")
    out, err = capsys.readouterr()
    assert "trim_scatter_b0_mhz_per_v = 1" in out
    assert f"trim_margin_b0_t{better} = -50" in out and f"trim_margin_b0_t{other} = 20" in out
    assert f"trim {better} has a smaller common-gate sensitivity" in err
    assert f"trim {other} has" not in err


# maximum-step check

def tank_columns(scale=1.0):
    times = np.arange(0, 6.5e-9, 0.1e-12)
    columns = {"time": times}
    for name, target in noise.STEP_TANKS.items():
        for sign, factor in (("n", 1.0), ("p", 1 + noise.STEP_CAPACITANCE), ("m", 1 - noise.STEP_CAPACITANCE)):
            columns[f"v({name}{sign})"] = np.cos(2 * np.pi * target * scale / np.sqrt(factor) * times)
    return columns


def test_tank_errors_read_the_closed_form():
    errors = noise.tank_errors(tank_columns())
    assert all(abs(value) < 2e-5 for value in errors.values())
    # a tank 1% fast reads 1% high in frequency and in df/dC
    errors = noise.tank_errors(tank_columns(1.01))
    assert errors["f_f0"] == pytest.approx(0.01, abs=2e-5)
    assert errors["k_h3"] == pytest.approx(0.01, abs=1e-4)


@pytest.mark.parametrize("errors, chosen", [
    ({"0.5p": 0.001, "1p": 0.005, "1.5p": 0.02, "2p": 0.04}, "1p"),
    ({"0.5p": 0.001, "1p": 0.02, "1.5p": 0.005, "2p": 0.04}, "1.5p"),
])
def test_step_check_takes_the_largest_passing_step(monkeypatch, tmp_path, capsys, errors, chosen):
    monkeypatch.setattr(lo, "render", lambda template, target, values: values["max_step"])
    monkeypatch.setattr(lo, "run", lambda deck: None)
    monkeypatch.setattr(noise, "read_table", lambda table: table.name.split("_")[-1][:-4])
    monkeypatch.setattr(noise, "tank_errors", lambda step: {"k_f0": errors[step], "f_h3": errors[step] / 2})
    if chosen == restart.MAX_STEP:
        noise.step_check(tmp_path)
        assert "max_step_ps = 1" in capsys.readouterr().out
    else:
        with pytest.raises(lo.BenchError, match=f"chose {chosen}"):
            noise.step_check(tmp_path)


def test_step_check_fails_when_no_step_passes(monkeypatch, tmp_path):
    monkeypatch.setattr(lo, "render", lambda template, target, values: values["max_step"])
    monkeypatch.setattr(lo, "run", lambda deck: None)
    monkeypatch.setattr(noise, "read_table", lambda table: None)
    monkeypatch.setattr(noise, "tank_errors", lambda columns: {"k_f0": 0.5, "f_h3": 0.5})
    with pytest.raises(lo.BenchError, match="chose None"):
        noise.step_check(tmp_path)


@pytest.mark.parametrize("stalls, used", [(0, ["0.05p"]), (2, ["0.05p", "0.5p", "0.2p"])])
def test_a_stalled_restart_runs_again_with_another_first_step(monkeypatch, tmp_path, capsys, stalls, used):
    (tmp_path / "cells.sp").write_text(".subckt pair dp dn\n.ends\n")
    settled = restart.Settled("settle", 0, 16, 7, tmp_path / "cells.sp", tmp_path, {},
                              states={"a": {"nodes": {}, "devices": {}}})
    monkeypatch.setattr(lo, "corner", lambda: {"header": "h", "netlist": "n"})
    steps = []

    def render(template, target, values):
        steps.append(values["first_step"])
        return target

    def run(deck):
        if len(steps) <= stalls:
            deck.with_suffix(".log").write_text("doAnalyses: TRAN:  Timestep too small; time = 5e-14\n")
            raise lo.BenchError(f"{deck}: ngspice exited with status 1")
        (tmp_path / "restart.txt").write_text("time v(xtop.dp,xtop.dn)\n0 0\n1e-12 1\n")

    monkeypatch.setattr(lo, "render", render)
    monkeypatch.setattr(lo, "run", run)
    columns = restart.restart(settled, "a", "restart", 1e-9)
    assert steps == used and columns["time"][-1] == 1e-12


def test_a_restart_that_fails_otherwise_is_not_run_again(monkeypatch, tmp_path):
    (tmp_path / "cells.sp").write_text(".subckt pair dp dn\n.ends\n")
    settled = restart.Settled("settle", 0, 16, 7, tmp_path / "cells.sp", tmp_path, {},
                              states={"a": {"nodes": {}, "devices": {}}})
    monkeypatch.setattr(lo, "corner", lambda: {"header": "h", "netlist": "n"})
    monkeypatch.setattr(lo, "render", lambda template, target, values: target)

    def run(deck):
        deck.with_suffix(".log").write_text("Error: unknown subckt\n")
        raise lo.BenchError(f"{deck}: ngspice exited with status 1")

    monkeypatch.setattr(lo, "run", run)
    with pytest.raises(lo.BenchError, match="status 1"):
        restart.restart(settled, "a", "restart", 1e-9)
    with pytest.raises(lo.BenchError, match="no saved state b"):
        restart.restart(settled, "b", "restart", 1e-9)


def test_buffer_npns_name_each_device_and_its_nodes_in_the_deck():
    found = restart.buffer_npns(CASES / "restart_buffer_cells.sp")
    assert found == [("q.xtop.xbuf.xq1p.qnpn13g2", "xtop.xbuf.b1p", "xtop.xbuf.e1"),
                     ("q.xtop.xbuf.xq2p.qnpn13g2", "xtop.c1p", "xtop.xbuf.e2")]


def test_junction_lines_start_each_npn_at_its_saved_voltages():
    state = {"nodes": {"xtop.xbuf.b1p": [0.9], "xtop.xbuf.e1": [0.1], "xtop.c1p": [1.25],
                       "xtop.xbuf.e2": [0.4]},
             "devices": {"q.xtop.xbuf.xq1p.qnpn13g2#collci": 1.2, "q.xtop.xbuf.xq2p.qnpn13g2#collci": 1.3}}
    npns = restart.buffer_npns(CASES / "restart_buffer_cells.sp")
    lines = restart.junction_lines(state, npns).splitlines()
    assert lines == ["alter @q.xtop.xbuf.xq1p.qnpn13g2[icvbe] = 0.800000",
                     "alter @q.xtop.xbuf.xq1p.qnpn13g2[icvce] = 1.100000",
                     "alter @q.xtop.xbuf.xq2p.qnpn13g2[icvbe] = 0.850000",
                     "alter @q.xtop.xbuf.xq2p.qnpn13g2[icvce] = 0.900000"]
    del state["devices"]["q.xtop.xbuf.xq2p.qnpn13g2#collci"]
    with pytest.raises(lo.BenchError, match="internal collector"):
        restart.junction_lines(state, npns)


def test_quiet_time_keeps_the_npns_out_of_saturation():
    times = np.arange(0, 1e-9, 1e-12)
    swing = np.sin(2 * np.pi * 8e9 * times)
    vectors = {"time": times, "v(q.xtop.xbuf.xq1p.qnpn13g2#collci)": 1.0 + 0.5 * swing,
               "v(xtop.xbuf.e1)": 0.2 + 0 * times}
    npns = [("q.xtop.xbuf.xq1p.qnpn13g2", "xtop.xbuf.b1p", "xtop.xbuf.e1")]
    chosen = restart.quiet_time(vectors, 0.5e-9, npns)
    # the span holds one whole period, so the pick is the collector's peak
    assert abs(chosen - 0.5e-9) <= restart.STATE_SPAN / 2
    assert vectors["v(q.xtop.xbuf.xq1p.qnpn13g2#collci)"][times == chosen][0] == pytest.approx(1.5, abs=1e-3)
    assert restart.quiet_time(vectors, 0.5e-9, []) == 0.5e-9
    del vectors["v(xtop.xbuf.e1)"]
    with pytest.raises(lo.BenchError, match="in the saved window"):
        restart.quiet_time(vectors, 0.5e-9, npns)
