import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from eripa import measure
from eripa.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
AMPLITUDES = measure.AMPLITUDES_MV


# TRANSFER
def test_transfer_exact_line():
    points = {a: 0.9 * a + 3.0 for a in AMPLITUDES}
    figures = measure.transfer(points)
    assert figures["gain"] == pytest.approx(0.9, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(3.0, abs=1e-9)
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-9)
    # largest |out - A| is at 300 mV: 273 - 300
    assert figures["accuracy_pct"] == pytest.approx(9.0, abs=1e-9)


def test_transfer_half_gain_is_caught():
    figures = measure.transfer({a: a / 2 for a in AMPLITUDES})
    assert figures["gain"] == pytest.approx(0.5, abs=1e-9)
    assert figures["accuracy_pct"] == pytest.approx(50.0, abs=1e-9)


def test_transfer_sign_of_deviation():
    low = dict((a, float(a)) for a in AMPLITUDES)
    high = dict(low)
    low[138] -= 6.0
    high[138] += 6.0
    assert measure.transfer(low)["accuracy_pct"] == pytest.approx(2.0, abs=1e-9)
    assert measure.transfer(high)["accuracy_pct"] == pytest.approx(2.0, abs=1e-9)
    assert measure.transfer(low)["offset_mv"] < 0 < measure.transfer(high)["offset_mv"]


def test_transfer_best_fit_error_known_answer():
    # one point 3 mV above a line of unit gain; the least-squares line and
    # its residual at that point follow from the normal equations
    points = {a: float(a) for a in AMPLITUDES}
    points[192] += 3.0
    amplitude = np.array(AMPLITUDES, float)
    out = np.array([points[a] for a in AMPLITUDES])
    design = np.vstack([amplitude, np.ones(6)]).T
    gain, offset = np.linalg.lstsq(design, out, rcond=None)[0]
    residual = np.max(np.abs(out - gain * amplitude - offset))
    figures = measure.transfer(points)
    assert figures["error_pct"] == pytest.approx(100 * residual / out[-1], rel=1e-9)
    assert 0.5 < figures["error_pct"] < 1.0


def test_transfer_from_log():
    figures = measure.transfer_from_log((CASES / "transfer_good.log").read_text())
    assert figures["gain"] == pytest.approx(0.98, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(2.1, abs=1e-9)
    assert figures["accuracy_pct"] == pytest.approx(1.3, abs=1e-9)


def test_transfer_garbled_value_fails():
    with pytest.raises(MeasureError):
        measure.transfer_from_log((CASES / "transfer_garbled.log").read_text())


def test_transfer_missing_amplitude_fails():
    with pytest.raises(MeasureError):
        measure.transfer_from_log((CASES / "transfer_short.log").read_text())


def test_transfer_repeated_amplitude_fails():
    text = (CASES / "transfer_good.log").read_text() + "out_mv_84 = 90\n"
    with pytest.raises(MeasureError):
        measure.transfer_from_log(text)


def test_transfer_not_a_number_fails():
    text = (CASES / "transfer_good.log").read_text().replace("190.26", "nan")
    with pytest.raises(MeasureError):
        measure.transfer_from_log(text)


# SUPPLY
def square(start, stop, step, level, edge_at, height):
    time = np.arange(start, stop + step / 2, step)
    return time, level + height * (time >= edge_at)


def write_waveform(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))


def test_disturbance_known_answer():
    reference = square(0, 6e-6, 0.5e-9, 0.3, 1.0, 0.0)
    disturbed = square(0, 6e-6, 0.5e-9, 0.3, 3e-6, 0.003)
    assert measure.disturbance(reference, disturbed, 2.5e-6) == pytest.approx(1.0, rel=1e-6)


def test_disturbance_outside_window_is_not_counted():
    reference = square(0, 6e-6, 0.5e-9, 0.3, 1.0, 0.0)
    early = square(0, 6e-6, 0.5e-9, 0.3, 1e-6, 0.003)
    assert measure.disturbance(reference, early, 2.5e-6) == pytest.approx(0.0, abs=1e-9)


def test_disturbance_short_waveform_fails():
    reference = square(0, 4e-6, 0.5e-9, 0.3, 1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.disturbance(reference, reference, 2.5e-6)


@pytest.mark.parametrize("order", [(0.002, 0.006), (0.006, 0.002)])
def test_supply_picks_the_worst_delay(tmp_path, order):
    write_waveform(tmp_path / "supply_ref.txt", *square(0, 5.6e-6, 1e-9, 0.3, 1.0, 0.0))
    for delay, height in zip((0, 5), order):
        time, value = square(0, 5.6e-6, 1e-9, 0.3, 3e-6, height)
        write_waveform(tmp_path / f"supply_d{delay}ns.txt", time, value)
    figures = measure.supply_from_dir(tmp_path, "supply_wave_start_us = 2.5\nsupply_runs = 2\n")
    assert figures["disturbance_pct"] == pytest.approx(2.0, rel=1e-6)
    assert figures["disturbance_worst_delay_ns"] == (5 if order[1] > order[0] else 0)
    assert figures["disturbance_runs"] == 2


def test_supply_missing_run_fails(tmp_path):
    write_waveform(tmp_path / "supply_ref.txt", *square(0, 5.6e-6, 1e-9, 0.3, 1.0, 0.0))
    write_waveform(tmp_path / "supply_d0ns.txt", *square(0, 5.6e-6, 1e-9, 0.3, 3e-6, 0.003))
    with pytest.raises(MeasureError):
        measure.supply_from_dir(tmp_path, "supply_wave_start_us = 2.5\nsupply_runs = 2\n")


def test_supply_garbled_waveform_fails(tmp_path):
    write_waveform(tmp_path / "supply_ref.txt", *square(0, 5.6e-6, 1e-9, 0.3, 1.0, 0.0))
    (tmp_path / "supply_d0ns.txt").write_text("0 0.3\n1e-9 zero\n")
    with pytest.raises(MeasureError):
        measure.supply_from_dir(tmp_path, "supply_wave_start_us = 2.5\nsupply_runs = 2\n")


def test_supply_missing_reference_fails(tmp_path):
    write_waveform(tmp_path / "supply_d0ns.txt", *square(0, 5.6e-6, 1e-9, 0.3, 1.0, 0.0))
    with pytest.raises(MeasureError):
        measure.supply_from_dir(tmp_path, "supply_wave_start_us = 2.5\nsupply_runs = 2\n")


def test_supply_missing_start_fails(tmp_path):
    write_waveform(tmp_path / "supply_ref.txt", *square(0, 5.6e-6, 1e-9, 0.3, 1.0, 0.0))
    write_waveform(tmp_path / "supply_d0ns.txt", *square(0, 5.6e-6, 1e-9, 0.3, 1.0, 0.0))
    with pytest.raises(MeasureError):
        measure.supply_from_dir(tmp_path, "")


# COMMAND
def run_command(kind, folder):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "eripa.measure", kind], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "transfer_good.log").read_text())
    result = run_command("transfer", tmp_path)
    assert result.returncode == 0
    assert "accuracy_pct = 1.3" in result.stdout


def test_command_without_log_fails(tmp_path):
    result = run_command("transfer", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
