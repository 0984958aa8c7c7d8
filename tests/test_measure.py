import numpy as np
import pytest

from measure import law, loop, post, tone
from measure.waveform import MeasureError, load
from signals import TONE_HZ, tone_record, write

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# AMPLITUDE AND THD

def test_amplitude_of_clean_tone():
    time, value = tone_record([0.1] * 12)
    assert tone.amplitude(time, value, TONE_HZ, 0.002, 10) == pytest.approx(0.1, rel=1e-4)


def test_amplitude_is_peak_not_peak_to_peak():
    time, value = tone_record([0.05] * 4, dc=0.0)
    assert tone.amplitude(time, value, TONE_HZ, 0.0, 4) == pytest.approx(0.05, rel=1e-3)


def test_thd_of_known_third_harmonic():
    time, value = tone_record([0.1] * 12, harmonic3=0.01)
    assert tone.thd_dbc(time, value, TONE_HZ, 0.001, 10) == pytest.approx(-40.0, abs=0.01)


def test_thd_of_clean_tone_is_far_down():
    time, value = tone_record([0.1] * 12)
    assert tone.thd_dbc(time, value, TONE_HZ, 0.001, 10) < -100


def test_thd_window_outside_record_fails():
    time, value = tone_record([0.1] * 5)
    with pytest.raises(MeasureError):
        tone.thd_dbc(time, value, TONE_HZ, 0.0, 10)


# ENVELOPE, OVERSHOOT AND DIP

def test_envelope_follows_cycle_amplitudes():
    time, value = tone_record([0.1, 0.2, 0.3])
    _, amplitudes = tone.envelope(time, value, TONE_HZ)
    assert amplitudes == pytest.approx([0.1, 0.2, 0.3], rel=2e-3)


def test_overshoot_ratio_and_dip():
    time, value = tone_record([0.1] * 5 + [0.3] * 3 + [0.16] + [0.2] * 15)
    ratio, dip = tone.step_response(time, value, TONE_HZ, 0.005)
    assert ratio == pytest.approx(20 * np.log10(1.5), abs=0.02)
    assert dip == pytest.approx(20 * np.log10(0.2 / 0.16), abs=0.02)


def test_dip_before_peak_is_not_counted():
    time, value = tone_record([0.1] * 5 + [0.16] + [0.3] * 3 + [0.2] * 15)
    ratio, dip = tone.step_response(time, value, TONE_HZ, 0.005)
    assert ratio == pytest.approx(20 * np.log10(1.5), abs=0.02)
    assert dip == pytest.approx(0.0, abs=1e-9)


def test_step_record_too_short_fails():
    time, value = tone_record([0.1] * 5 + [0.3] * 3)
    with pytest.raises(MeasureError):
        tone.step_response(time, value, TONE_HZ, 0.005)


def test_envelope_four_cycles_after_the_step():
    time, value = tone_record([0.1] * 5 + [0.3] * 3 + [0.25] * 2 + [0.2] * 15)
    assert tone.envelope_after(time, value, TONE_HZ, 0.005, 0.004) == pytest.approx(20 * np.log10(1.25), abs=0.02)


def test_envelope_after_needs_settled_cycles_behind_it():
    time, value = tone_record([0.1] * 5 + [0.3] * 3 + [0.2] * 8)
    with pytest.raises(MeasureError):
        tone.envelope_after(time, value, TONE_HZ, 0.005, 0.004)


# POWER-LAW FIT

def test_law_fit_of_exact_quarter_power():
    inputs = np.array([1, 2, 5, 10, 20, 50, 100]) * 1e-3
    exponent, error, change = law.fit(inputs, 0.1 * (inputs / 0.1) ** 0.25)
    assert exponent == pytest.approx(0.25, abs=1e-6)
    assert error == pytest.approx(0.0, abs=1e-6)
    assert change == pytest.approx(10.0, abs=1e-6)


def test_law_fit_is_independent_of_order():
    inputs = np.array([100, 1, 20, 5, 50, 2, 10]) * 1e-3
    outputs = 0.1 * (inputs / 0.1) ** 0.3
    exponent, _, change = law.fit(inputs, outputs)
    assert exponent == pytest.approx(0.3, abs=1e-6)
    assert change == pytest.approx(12.0, abs=1e-6)


def test_law_fit_falling_output_has_negative_change():
    inputs = np.array([1, 10, 100]) * 1e-3
    exponent, _, change = law.fit(inputs, [0.3, 0.2, 0.1])
    assert exponent < 0 and change < 0


def test_law_fit_finds_a_bent_point():
    inputs = np.array([1, 2, 5, 10, 20, 50, 100]) * 1e-3
    outputs = 0.1 * (inputs / 0.1) ** 0.25
    outputs[3] *= 10 ** (2.0 / 20)
    _, error, _ = law.fit(inputs, outputs)
    assert 1.0 < error < 2.0


def test_law_fit_refuses_bad_input():
    with pytest.raises(MeasureError):
        law.fit([1e-3, 2e-3], [0.1, 0.2])
    with pytest.raises(MeasureError):
        law.fit([1e-3, 0.0, 3e-3], [0.1, 0.2, 0.3])


# FILES

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        load(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["garbled_wrdata.txt", "short_wrdata.txt", "falling_time_wrdata.txt"])
def test_bad_file_fails(name):
    with pytest.raises(MeasureError):
        load(CASES / name)


def rising_levels(levels):
    """Twelve cycles at each (amplitude, third-harmonic ratio) in turn, as the dr bench's one record."""
    points = 200
    time = np.arange(12 * len(levels) * points + 1) / (TONE_HZ * points)
    cycle = np.minimum((time * TONE_HZ).astype(int) // 12, len(levels) - 1)
    amplitude = np.array([level for level, _ in levels])[cycle]
    third = np.array([ratio for _, ratio in levels])[cycle]
    phase = 2 * np.pi * TONE_HZ * time
    return time, 0.5 + amplitude * (np.sin(phase) + third * np.sin(3 * phase))


def test_post_law_prints_figures(tmp_path, capsys):
    levels = [(0.1 * (level / 100) ** 0.25, 0.0) for level in [1, 10, 100]]
    write(tmp_path / "law.txt", *rising_levels(levels))
    segments = "1:0.012,10:0.024,100:0.036"
    assert post.main(["--folder", str(tmp_path), "law", "--segments", segments, "--expect", "3"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["law_exponent"]) == pytest.approx(0.25, abs=1e-3)
    assert float(lines["out_change_db"]) == pytest.approx(10.0, abs=0.02)


def test_post_law_missing_point_fails(tmp_path):
    write(tmp_path / "law.txt", *rising_levels([(0.05, 0.0), (0.1, 0.0)]))
    segments = "1:0.012,10:0.024,100:0.036"
    assert post.main(["--folder", str(tmp_path), "law", "--segments", segments, "--expect", "3"]) == 1


def test_post_law_unsettled_level_fails(tmp_path):
    write(tmp_path / "law.txt", *tone_record([0.05 * 1.01 ** k for k in range(12)] + [0.1] * 12))
    segments = "1:0.012,100:0.024"
    assert post.main(["--folder", str(tmp_path), "law", "--segments", segments]) == 1


def test_post_step_picks_worst_in_both_orders(tmp_path, capsys):
    shapes = {2: [0.1] * 5 + [0.3] * 3 + [0.2] * 15, 6: [0.1] * 5 + [0.24] * 3 + [0.2] * 15,
              20: [0.1] * 5 + [0.26] * 3 + [0.18] + [0.2] * 15}
    for level, shape in shapes.items():
        write(tmp_path / f"step_{level}.txt", *tone_record(shape))
    assert post.main(["--folder", str(tmp_path), "step", "--step-time", "0.005", "--expect", "3"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["ratio_spread_db"]) == pytest.approx(20 * np.log10(1.5 / 1.2), abs=0.03)
    assert float(lines["dip_db"]) == pytest.approx(20 * np.log10(0.2 / 0.18), abs=0.03)
    assert float(lines["tail_db"]) == pytest.approx(0.0, abs=0.02)


def test_post_thd_garbled_record_fails(tmp_path):
    (tmp_path / "thd.txt").write_text((CASES / "garbled_wrdata.txt").read_text())
    assert post.main(["--folder", str(tmp_path), "thd"]) == 1


def test_post_thd_prints_settled_figures(tmp_path, capsys):
    write(tmp_path / "thd.txt", *tone_record([0.2] * 5 + [0.1] * 20, harmonic3=0.01))
    assert post.main(["--folder", str(tmp_path), "thd"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["thd_dbc"]) == pytest.approx(-40.0, abs=0.05)
    assert float(lines["vout_mvpk"]) == pytest.approx(100.0, abs=0.1)


def test_post_thd_unsettled_record_fails(tmp_path):
    write(tmp_path / "thd.txt", *tone_record([0.1 * 1.01 ** k for k in range(25)]))
    assert post.main(["--folder", str(tmp_path), "thd"]) == 1


# SETTLING

def test_settling_time_of_known_envelope():
    time, value = tone_record([0.0] * 3 + [0.5] * 4 + [0.11] * 2 + [0.1] * 20)
    starts, amplitudes = tone.envelope(time, value, TONE_HZ)
    assert tone.settling_time(starts, amplitudes, 1.0, 10) == pytest.approx(0.007, abs=1e-6)


def test_settling_time_counts_a_late_excursion():
    shape = [0.0] * 3 + [0.1] * 10 + [0.2] + [0.1] * 12
    starts, amplitudes = tone.envelope(*tone_record(shape), TONE_HZ)
    assert tone.settling_time(starts, amplitudes, 1.0, 10) == pytest.approx(0.014, abs=1e-6)


def test_unsettled_record_fails():
    starts, amplitudes = tone.envelope(*tone_record([0.1 * 1.2 ** k for k in range(15)]), TONE_HZ)
    with pytest.raises(MeasureError):
        tone.settling_time(starts, amplitudes, 1.0, 10)


# DYNAMIC RANGE

def test_largest_within_interpolates_in_log_amplitude():
    assert tone.largest_within([0.1, 0.4], [-50.0, -30.0], -40.0) == pytest.approx(0.2, rel=1e-6)


def test_largest_within_is_independent_of_order():
    assert tone.largest_within([0.4, 0.1, 0.2], [-30.0, -50.0, -40.0], -40.0) == pytest.approx(0.2, rel=1e-6)


def test_largest_within_takes_the_first_crossing():
    value = tone.largest_within([0.1, 0.2, 0.4, 0.8], [-50.0, -30.0, -45.0, -20.0], -40.0)
    assert 0.1 < value < 0.2


def test_largest_within_fails_when_nothing_is_within():
    with pytest.raises(MeasureError):
        tone.largest_within([0.1, 0.2], [-35.0, -30.0], -40.0)


def test_post_dr_combines_thd_and_noise(tmp_path, capsys):
    write(tmp_path / "dr.txt", *rising_levels([(0.1, 0.001), (0.2, 0.01), (0.4, 0.1)]))
    (tmp_path / "dr_noise.txt").write_text(" 1.000000e+00  2.000000e-05\n")
    segments = "100:0.012,200:0.024,400:0.036"
    assert post.main(["--folder", str(tmp_path), "dr", "--segments", segments]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["dr_db"]) == pytest.approx(20 * np.log10(0.2 / np.sqrt(2) / 2e-5), abs=0.05)


def test_post_dr_without_noise_fails(tmp_path):
    write(tmp_path / "dr.txt", *tone_record([0.1] * 12))
    assert post.main(["--folder", str(tmp_path), "dr", "--segments", "100:0.012"]) == 1


def test_post_dr_unsettled_segment_fails(tmp_path):
    write(tmp_path / "dr.txt", *tone_record([0.1 * 1.01 ** k for k in range(12)]))
    (tmp_path / "dr_noise.txt").write_text(" 1.000000e+00  2.000000e-05\n")
    assert post.main(["--folder", str(tmp_path), "dr", "--segments", "100:0.012"]) == 1


# FORCED GAIN SEQUENCE

def sequence_record(path, gains, done=True, vdd=1.2):
    """Four 10-cycle states of a 1 mVpk tone times `gains`, each with its select line high, then DONE."""
    cycles = [0.0] * 5
    selects = []
    for state, gain in enumerate(gains):
        cycles += [1e-3 * gain] * 10
        selects += [state] * 10
    cycles += [0.0] * 5
    time, value = tone_record(cycles)
    index = np.minimum((time * TONE_HZ).astype(int), len(cycles) - 1)
    state_of = np.full(len(cycles), -1)
    state_of[5:5 + len(selects)] = selects
    columns = [value]
    for state in range(4):
        columns.append(np.where(state_of[index] == state, vdd, 0.0))
    columns.append(np.where((index >= 5 + len(selects)) & done, vdd, 0.0))
    np.savetxt(path, np.column_stack([c for column in columns for c in (time, column)]), fmt="%.9e")


def test_post_sequence_reads_the_steps(tmp_path, capsys):
    sequence_record(tmp_path / "sequence.txt", [1.0, 2.0, 4.0, 7.0])
    assert post.main(["--folder", str(tmp_path), "sequence"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["step_6_db"]) == pytest.approx(6.0206, abs=1e-3)
    assert float(lines["step_18_db"]) == pytest.approx(16.902, abs=1e-3)
    assert float(lines["step_error_db"]) == pytest.approx(18.0618 - 16.902, abs=1e-3)


def test_post_sequence_without_done_fails(tmp_path):
    sequence_record(tmp_path / "sequence.txt", [1.0, 2.0, 4.0, 8.0], done=False)
    assert post.main(["--folder", str(tmp_path), "sequence"]) == 1


def test_post_recovery_after_overload(tmp_path, capsys):
    write(tmp_path / "overload.txt", *tone_record([0.001] * 5 + [0.5] * 3 + [0.15] * 2 + [0.2] * 25))
    assert post.main(["--folder", str(tmp_path), "recovery", "--start", "0.005"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["recovery_ms"]) == pytest.approx(5.0, abs=1e-6)
    assert float(lines["settled_mvpk"]) == pytest.approx(200.0, rel=2e-3)


def test_post_recovery_still_moving_fails(tmp_path):
    write(tmp_path / "overload.txt", *tone_record([0.001] * 5 + [0.5] * 3 + list(np.linspace(0.15, 0.2, 27))))
    assert post.main(["--folder", str(tmp_path), "recovery", "--start", "0.005"]) == 1


# LOOP MARGINS

def three_pole_loop(gain, pole_hz=1e3):
    frequency = np.logspace(0, 6, 601)
    loop_gain = gain / (1 + 1j * frequency / pole_hz) ** 3
    return frequency, 20 * np.log10(np.abs(loop_gain)), np.degrees(np.unwrap(np.angle(loop_gain)))


def test_margins_of_three_equal_poles():
    # 4 / (1 + s/p)^3 crosses unity at 1.233 p with -152.87 deg and reaches -180 deg at sqrt(3) p, where it is 4/8.
    phase_margin, gain_margin, unity = loop.margins(*three_pole_loop(4.0))
    assert phase_margin == pytest.approx(27.13, abs=0.1)
    assert gain_margin == pytest.approx(6.02, abs=0.05)
    assert unity == pytest.approx(1233, rel=0.01)


def test_gain_margin_follows_loop_gain():
    _, gain_margin, _ = loop.margins(*three_pole_loop(6.0))
    assert gain_margin == pytest.approx(20 * np.log10(8 / 6), abs=0.05)


def test_margins_take_the_worst_crossing_in_either_order():
    frequency = np.array([1.0, 2, 3, 4, 5, 6])
    gain = np.array([-10.0, 10, 10, -10, -20, -30])
    wide = np.array([80.0, 60, -60, -150, -179, 170])
    narrow = np.array([170.0, 150, -60, -90, -179, 170])
    assert loop.margins(frequency, gain, wide)[0] == pytest.approx(75.0)
    assert loop.margins(frequency, gain, narrow)[0] == pytest.approx(20.0)
    assert loop.margins(frequency, gain, wide)[1] == pytest.approx(20.0 + 10.0 / 11)


def test_margins_without_unity_crossing_fail():
    frequency, gain, phase = three_pole_loop(0.5)
    with pytest.raises(MeasureError):
        loop.margins(frequency, gain, phase)


def test_margins_with_sweep_ending_before_180_deg_fail():
    frequency, gain, phase = three_pole_loop(4.0)
    with pytest.raises(MeasureError):
        loop.margins(frequency[:320], gain[:320], phase[:320])


def write_loop(path, frequency, gain, phase):
    np.savetxt(path, np.column_stack([frequency, gain, frequency, phase]), fmt="%.9e")


def test_post_loops_prints_worst_state_in_either_order(tmp_path, capsys):
    write_loop(tmp_path / "loop_driver_100.txt", *three_pole_loop(4.0))
    write_loop(tmp_path / "loop_driver_300.txt", *three_pole_loop(2.0))
    write_loop(tmp_path / "loop_ref_100.txt", *three_pole_loop(2.0))
    write_loop(tmp_path / "loop_ref_300.txt", *three_pole_loop(4.0))
    assert post.main(["--folder", str(tmp_path), "loops", "--expect", "driver:2,ref:2"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["driver_pm_deg"]) == pytest.approx(27.13, abs=0.1)
    assert float(lines["ref_pm_deg"]) == pytest.approx(27.13, abs=0.1)
    assert float(lines["driver_gm_db"]) == pytest.approx(6.02, abs=0.05)
    assert float(lines["ref_gm_db_100"]) == pytest.approx(12.04, abs=0.05)
    assert float(lines["loops_gm_db"]) == pytest.approx(6.02, abs=0.05)


def test_post_loops_missing_state_fails(tmp_path):
    write_loop(tmp_path / "loop_driver_100.txt", *three_pole_loop(4.0))
    assert post.main(["--folder", str(tmp_path), "loops", "--expect", "driver:2"]) == 1


def test_post_loops_garbled_sweep_fails(tmp_path):
    (tmp_path / "loop_driver_100.txt").write_text("1.0 2.0 1.0\nnot a number\n")
    assert post.main(["--folder", str(tmp_path), "loops", "--expect", "driver:1"]) == 1
