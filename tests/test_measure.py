"""Transient measurement tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

TAU = 10e-9
START = 100e-9
FINAL = 1100e-9


def exponential_step(sign=1.0):
    time = np.linspace(0, 1200e-9, 120001)
    rising = np.where(time < START, 0.0, 1.0 - np.exp(-(time - START) / TAU))
    return time, sign * (0.2 + rising)


def test_exponential_step_settles_at_known_time():
    time, value = exponential_step()
    expected = TAU * math.log(1.0 / (1.2e-4 * 1.2))
    settle = measure.settle_time(time, value, START, FINAL, 1.2e-4)
    assert settle == pytest.approx(expected, rel=0.01)
    assert abs(settle - 2 * expected) > 0.3 * expected


def test_falling_step_gives_the_same_time():
    time, rising = exponential_step(1.0)
    _, falling = exponential_step(-1.0)
    assert measure.settle_time(time, falling, START, FINAL, 1.2e-4) == pytest.approx(
        measure.settle_time(time, rising, START, FINAL, 1.2e-4), rel=1e-6)


def test_last_exit_counts_not_first_entry():
    time = np.linspace(0, 1e-6, 10001)
    value = np.ones_like(time)
    value[(time > 300e-9) & (time < 310e-9)] = 1.01
    value[(time > 50e-9) & (time < 60e-9)] = 1.5
    settle = measure.settle_time(time, value, 0.0, 900e-9, 1.2e-4)
    assert settle == pytest.approx(310e-9, abs=0.2e-9)


def test_signal_outside_band_at_the_end_fails():
    time = np.linspace(0, 1e-6, 1001)
    value = np.where(time > 0.999e-6, 2.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 0.0, 1e-6 - 1e-12, 1.2e-4)


def test_window_outside_record_fails():
    time, value = exponential_step()
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, START, 2e-6, 1.2e-4)


def test_step_error_of_exponential_step():
    time, value = exponential_step()
    error = measure.step_error(time, value, START, FINAL, 30e-9)
    assert error == pytest.approx(-math.exp(-3.0) / 1.2, rel=1e-3)


def test_step_error_follows_the_step_direction():
    time, rising = exponential_step(1.0)
    _, falling = exponential_step(-1.0)
    assert measure.step_error(time, falling, START, FINAL, 30e-9) == pytest.approx(
        measure.step_error(time, rising, START, FINAL, 30e-9), rel=1e-6)

    # ringing with a 60 ns period peaks above the final value 30 ns in
    after = np.clip(time - START, 0, None)
    ringing = 0.2 + np.where(time < START, 0.0, 1.0 - np.exp(-after / TAU) * np.cos(2 * np.pi * after / 60e-9))
    for sign in (1.0, -1.0):
        error = measure.step_error(time, sign * ringing, START, FINAL, 30e-9)
        assert error == pytest.approx(math.exp(-3.0) / 1.2, rel=1e-3)


def test_step_error_outside_record_fails():
    time, value = exponential_step()
    with pytest.raises(measure.MeasureError):
        measure.step_error(time, value, START, 2e-6, 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_error(time, value, START, FINAL, 1.5e-6)


def test_step_error_with_zero_final_or_no_step_fails():
    time, value = exponential_step()
    with pytest.raises(measure.MeasureError):
        measure.step_error(time, value - value[-1], START, time[-1], 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_error(time, np.ones_like(time), START, FINAL, 30e-9)


def test_line_fit_finds_gain_offset_and_worst_point():
    inputs = np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
    outputs = 4.0 * inputs + 0.01
    outputs[3] += 1e-3
    gain, offset, residual = measure.line_fit(inputs, outputs)
    assert gain == pytest.approx(4.0, rel=1e-3)
    # leverage of the point at 0.5 is 0.3, so 70% of the step stays as residual
    assert residual == pytest.approx(0.7e-3, rel=0.01)
    _, _, reversed_residual = measure.line_fit(inputs[::-1], outputs[::-1])
    assert reversed_residual == pytest.approx(residual)


def test_line_fit_needs_spread_inputs():
    with pytest.raises(measure.MeasureError):
        measure.line_fit([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])


def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_reader_round_trip(tmp_path):
    time, value = exponential_step()
    write_table(tmp_path / "wave.txt", zip(time[::100], value[::100]))
    read_time, (read_value,) = measure.read_waveforms(tmp_path / "wave.txt", 1)
    assert np.allclose(read_value, value[::100], rtol=1e-8)
    assert len(read_time) == len(time[::100])


@pytest.mark.parametrize("text", ["", "0 1\n1 2\nbad line\n" * 10, "0 nan\n" * 20])
def test_reader_rejects_bad_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(path, 1)


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(tmp_path / "absent.txt", 1)


def write_stimulus(path, start, final):
    path.write_text(f"* test stimulus\n.param stop_time=1.2e-06\n.param amplify_1=0 amplify_2={start:g}\n"
                    f".param sample_1=1e-08\n.param sample_2={final:g}\nv1 a 0 1\n")


def test_command_prints_settle_and_fails_on_missing_file(tmp_path):
    time, value = exponential_step()
    write_table(tmp_path / "settle.txt", zip(time[::10], value[::10]))
    write_stimulus(tmp_path / "stimulus.spice", START, FINAL)
    command = [sys.executable, str(ROOT / "benches" / "measure.py"), "settle", "--stimulus", "stimulus.spice"]
    result = subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    expected = TAU * math.log(1.0 / (1.2e-4 * 1.2))
    assert float(result.stdout.split("settle_ns = ")[1].split()[0]) == pytest.approx(expected * 1e9, rel=0.01)
    (tmp_path / "settle.txt").unlink()
    result = subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0


def test_sequence_command_recovers_gain_and_residual(tmp_path):
    table = tmp_path / "sequence.csv"
    rows = [(1000 + 1000 * index, index // 4, value) for index, value in enumerate([-1, 1, 0.5, -0.5, -0.25, 0.25, 0.1, -0.1])]
    table.write_text("# written by the test\nsample_ns,range,input_v\n" + "".join(f"{t},{r},{v}\n" for t, r, v in rows))
    time = np.arange(0, 9000e-9, 1e-9)
    value = np.zeros_like(time)
    for instant, level, entry in rows:
        gain = 4.0 if level else 1.0
        value[np.abs(time - instant * 1e-9) < 400e-9] = gain * entry + 0.002
    value[np.abs(time - 3000e-9) < 400e-9] += 2 * measure.LSB_12BIT
    write_table(tmp_path / "output.txt", zip(time, value))
    command = [sys.executable, str(ROOT / "benches" / "measure.py"), "sequence", "--table", str(table)]
    result = subprocess.run(command, cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_g1"]) == pytest.approx(1.0, abs=2e-3)
    assert float(figures["gain_g4"]) == pytest.approx(4.0, abs=1e-6)
    assert 1.0 < float(figures["residual_g1_lsb"]) < 2.0
    assert float(figures["residual_g4_lsb"]) == pytest.approx(0.0, abs=1e-3)


def sequence_run(folder, rows, gains, offset=0.002):
    table = folder / "sequence.csv"
    table.write_text("# written by the test\nsample_ns,range,input_v\n" + "".join(f"{t},{r},{v}\n" for t, r, v in rows))
    time = np.arange(0, (len(rows) + 1) * 1000e-9, 1e-9)
    value = np.zeros_like(time)
    for instant, level, entry in rows:
        value[np.abs(time - instant * 1e-9) < 400e-9] = gains[level] * entry + offset
    write_table(folder / "output.txt", zip(time, value))
    command = [sys.executable, str(ROOT / "benches" / "measure.py"), "sequence", "--table", str(table)]
    return subprocess.run(command, cwd=folder, env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_sequence_command_reads_gain_16_apart(tmp_path):
    inputs = [-1, 1, 0.5, -0.25, 0.25, 0.1, -0.0625, 0.0625, 0.03]
    rows = [(1000 + 1000 * index, index // 3, value) for index, value in enumerate(inputs)]
    result = sequence_run(tmp_path, rows, {0: 1.0, 1: 4.0, 2: 16.0})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_g16"]) == pytest.approx(16.0, abs=1e-4)
    assert float(figures["gain_g4"]) == pytest.approx(4.0, abs=1e-6)
    assert float(figures["offset_g16_mv"]) == pytest.approx(2.0, abs=1e-3)


def test_sequence_gain_16_residual_stays_out_of_the_first_ranges(tmp_path):
    inputs = [-1, 1, 0.5, -0.25, 0.25, 0.1, -0.0625, 0.0625, 0.03]
    rows = [(1000 + 1000 * index, index // 3, value) for index, value in enumerate(inputs)]
    result = sequence_run(tmp_path, rows, {0: 1.0, 1: 4.0, 2: 15.0 + 1.0})
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    table = tmp_path / "sequence.csv"
    lines = table.read_text().splitlines()
    lines[-1] = lines[-1].rsplit(",", 1)[0] + ",0.0301"
    table.write_text("\n".join(lines) + "\n")
    moved = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "sequence", "--table", str(table)],
                           cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    shifted = dict(line.split(" = ") for line in moved.stdout.splitlines())
    assert float(shifted["residual_g16_lsb"]) > 0.5
    assert float(shifted["residual_lsb"]) == pytest.approx(float(figures["residual_lsb"]), abs=1e-4)


def test_sequence_with_unknown_range_code_fails(tmp_path):
    rows = [(1000 + 1000 * index, code, value)
            for index, (code, value) in enumerate([(0, -1), (0, 1), (0, 0.5), (1, -0.25), (1, 0.25), (1, 0.1), (3, 0.01)])]
    result = sequence_run(tmp_path, rows, {0: 1.0, 1: 4.0, 3: 16.0})
    assert result.returncode != 0
    assert "unknown range code 3" in result.stderr


def test_sequence_with_two_gain_16_samples_fails(tmp_path):
    inputs = [-1, 1, 0.5, -0.25, 0.25, 0.1, -0.0625, 0.0625]
    rows = [(1000 + 1000 * index, min(index // 3, 2), value) for index, value in enumerate(inputs)]
    result = sequence_run(tmp_path, rows, {0: 1.0, 1: 4.0, 2: 16.0})
    assert result.returncode != 0


def test_sequence_table_without_header_fails(tmp_path):
    table = tmp_path / "sequence.csv"
    table.write_text("1000,0,1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_sequence(table)


def test_window_is_the_last_amplify_phase(tmp_path):
    path = tmp_path / "stimulus.spice"
    write_stimulus(path, 1.8905e-6, 2.885e-6)
    assert measure.last_window(measure.read_timing(path), path) == (1.8905e-6, 2.885e-6)


@pytest.mark.parametrize("text", [".param amplify_1=1e-6\n", ".param amplify_1=1u x\n", "v1 a 0 1\n"])
def test_timing_without_a_full_window_fails(tmp_path, text):
    path = tmp_path / "stimulus.spice"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.last_window(measure.read_timing(path), path)


def test_missing_stimulus_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_timing(tmp_path / "absent.spice")


# Startup reader on a known record
# VDDA crosses 90% at 900 ns. The first sample is settled but the second is 0.3 mV off, more than
# half an LSB, so the first run of three settled samples begins at the third, at 4390 ns.
CASES = ROOT / "tests" / "cases"


def startup_run(folder, file="startup.txt", table="startup_sequence.csv"):
    command = [sys.executable, str(ROOT / "benches" / "measure.py"), "startup", "--table", str(CASES / table),
               "--file", file, "--figure", "settle_us"]
    result = subprocess.run(command, cwd=ROOT, env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    return result, dict(line.split(" = ") for line in result.stdout.splitlines())


def test_startup_reads_the_known_record():
    result, figures = startup_run(CASES)
    assert result.returncode == 0, result.stderr
    assert float(figures["settle_us"]) == pytest.approx(3.49, abs=1e-4)


def test_startup_fails_on_a_stuck_output():
    result, figures = startup_run(CASES, "startup_stuck.txt")
    assert result.returncode != 0
    assert "did not start" in result.stderr
    assert "settle_us" not in figures


@pytest.mark.parametrize("text", [None, "garbled"])
def test_startup_fails_on_a_missing_or_unparsed_file(tmp_path, text):
    if text:
        (tmp_path / "startup.txt").write_text((CASES / "startup.txt").read_text() + text + "\n")
    result, figures = startup_run(tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in figures


# Settled-run search on known samples
BAND = 0.5 * measure.LSB_12BIT
ALTERNATE = np.array([1.0, -1.0] * 5)


def test_settled_run_starts_after_the_last_sample_out_of_band():
    held = ALTERNATE.copy()
    held[:3] += np.array([5, -3, 1.5]) * BAND
    first, _ = measure.first_settled(held, ALTERNATE, BAND)
    assert first == 3


def test_output_settling_only_in_the_last_readings_fails():
    held = ALTERNATE.copy()
    held[:6] += 2 * BAND
    with pytest.raises(measure.MeasureError, match="no 3 samples"):
        measure.first_settled(held, ALTERNATE, BAND)


def test_output_still_drifting_at_the_end_fails():
    held = ALTERNATE + 0.1 * BAND * np.arange(len(ALTERNATE))
    with pytest.raises(measure.MeasureError, match="ends before the output settles"):
        measure.first_settled(held, ALTERNATE, BAND)


def test_sample_leaving_the_band_after_the_run_fails():
    held = ALTERNATE.copy()
    held[5] += 2 * BAND
    with pytest.raises(measure.MeasureError, match="leaves the band"):
        measure.first_settled(held, ALTERNATE, BAND)


def test_input_read_once_fails():
    inputs = np.append(ALTERNATE, 0.5)
    with pytest.raises(measure.MeasureError, match="two readings"):
        measure.first_settled(np.append(ALTERNATE, 0.5), inputs, BAND)


def test_startup_record_shorter_than_its_table_fails(tmp_path):
    lines = (CASES / "startup.txt").read_text().splitlines()
    (tmp_path / "startup.txt").write_text("\n".join(lines[:-2]) + "\n")
    result, figures = startup_run(tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in figures


# Gap excursion on known records
# Each output steps 0.6 V in common mode inside both gaps, as the CMFB moves it from VCMI toward
# VOCM, and carries a differential bump of known height in each gap and a larger one outside.
GAP_TIME = np.linspace(0, 2e-6, 20001)


def bump(time, centre, height, width=2e-9):
    return height * np.clip(1 - np.abs(time - centre) / width, 0, None)


def gap_record(first, second):
    common = 1.0 + 0.6 * np.clip((GAP_TIME - 484e-9) / 4e-9, 0, 1) - 0.6 * np.clip((GAP_TIME - 900e-9) / 4e-9, 0, 1)
    common += 0.6 * np.clip((GAP_TIME - 1484e-9) / 4e-9, 0, 1)
    differential = bump(GAP_TIME, 486e-9, first) + bump(GAP_TIME, 1486e-9, second) + bump(GAP_TIME, 700e-9, 1.0)
    return common + differential / 2, common - differential / 2


def gap_run(folder, stimulus=CASES / "gap_stimulus.spice"):
    command = [sys.executable, str(ROOT / "benches" / "measure.py"), "gap", "--stimulus", str(stimulus)]
    result = subprocess.run(command, cwd=ROOT, env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    return result, dict(line.split(" = ") for line in result.stdout.splitlines())


def test_excursion_finds_a_known_bump_and_ignores_one_outside():
    value = 0.2 + bump(GAP_TIME, 486e-9, 0.05) + bump(GAP_TIME, 700e-9, 1.0)
    assert measure.excursion(GAP_TIME, value, 482.5e-9, 490.5e-9) == pytest.approx(0.05, rel=1e-3)


def test_excursion_of_a_falling_bump_is_positive():
    value = 0.2 - bump(GAP_TIME, 486e-9, 0.07)
    assert measure.excursion(GAP_TIME, value, 482.5e-9, 490.5e-9) == pytest.approx(0.07, rel=1e-3)


def test_excursion_window_outside_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.excursion(GAP_TIME, np.zeros_like(GAP_TIME), 1.99e-6, 2.1e-6)


@pytest.mark.parametrize("first, second", [(0.03, 0.08), (0.08, 0.03), (-0.08, 0.03)])
def test_gap_command_takes_the_worst_differential_gap(tmp_path, first, second):
    plus, minus = gap_record(first, second)
    write_table(tmp_path / "gap.txt", zip(GAP_TIME, plus, GAP_TIME, minus))
    result, figures = gap_run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(figures["gap_excursion_v"]) == pytest.approx(0.08, rel=1e-3)
    assert float(figures["gap_output_p_v"]) == pytest.approx(0.6, rel=1e-2)
    assert float(figures["gap_output_n_v"]) == pytest.approx(0.6, rel=1e-2)


@pytest.mark.parametrize("text", [None, "garbled"])
def test_gap_command_fails_on_a_missing_or_unparsed_file(tmp_path, text):
    if text:
        plus, minus = gap_record(0.03, 0.08)
        write_table(tmp_path / "gap.txt", zip(GAP_TIME, plus, GAP_TIME, minus))
        with (tmp_path / "gap.txt").open("a") as handle:
            handle.write(text + "\n")
    result, figures = gap_run(tmp_path)
    assert result.returncode != 0
    assert "gap_excursion_v" not in figures


def test_gap_command_fails_without_gap_timing(tmp_path):
    plus, minus = gap_record(0.03, 0.08)
    write_table(tmp_path / "gap.txt", zip(GAP_TIME, plus, GAP_TIME, minus))
    stimulus = tmp_path / "stimulus.spice"
    write_stimulus(stimulus, START, FINAL)
    result, figures = gap_run(tmp_path, stimulus)
    assert result.returncode != 0
    assert "no phi1e_fall_N timing" in result.stderr
