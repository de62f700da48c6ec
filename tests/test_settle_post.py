# Tests of the settling measurement
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import settle_post  # noqa: E402

TTX = 6.6e-6
STROBE = 5e-6
PERIOD = 100e-9
END = TTX + 22e-6
ROW = {"ttx_us": 6.6, "tpd_us": 5.45, "gain_nominal": 4.0, "step_nominal_mv": 250.0,
       "tstrobe_us": 5.0, "strobe_ns": 100.0}


def wave(out, column=lambda t: 1.7 if t < TTX + 10e-9 else 1.45, pd=lambda t: 1.2, end=END, step=1e-9):
    """Rows of time, OUT, column and photodiode on an even grid."""
    count = int(round(end / step))
    return [(i * step, out(i * step), column(i * step), pd(i * step)) for i in range(count + 1)]


def exponential(start, final, tau):
    """OUT holding start until TX, then settling to final with one time constant."""
    return lambda t: start if t < TTX else final + (start - final) * math.exp(-(t - TTX) / tau)


def write(folder, rows, row=ROW):
    (folder / "settle_row.txt").write_text("".join(f"{name} = {value}\n" for name, value in row.items()))
    (folder / "settle_wave.txt").write_text("".join(f"{t:.9e} {o:.9e} {t:.9e} {c:.9e} {t:.9e} {p:.9e}\n"
                                                    for t, o, c, p in rows))


# A known time constant gives tau ln(A / 1 mV), from below and from above
@pytest.mark.parametrize("start, final", [(0.35, 1.35), (1.35, 0.35)])
def test_exponential_known(start, final):
    rows = wave(exponential(start, final, 100e-9))
    if final < start:
        rows = [(t, o, 1.7 if t < TTX + 10e-9 else 1.95, p) for t, o, c, p in rows]
        figures, faults = settle_post.settle({**ROW, "gain_nominal": -4.0}, rows)
    else:
        figures, faults = settle_post.settle(ROW, rows)
    assert figures["settle_us"] == pytest.approx(0.1 * math.log(1.0 / 1e-3), abs=0.002)
    if final > start:
        assert faults == []


# Twice the time constant reads twice the time
def test_time_constant_scales():
    one, _ = settle_post.settle(ROW, wave(exponential(0.35, 1.35, 100e-9)))
    two, _ = settle_post.settle(ROW, wave(exponential(0.35, 1.35, 200e-9)))
    assert two["settle_us"] == pytest.approx(2 * one["settle_us"], rel=0.01)


# A late ring outside the band sets the time, whichever edge it crosses
@pytest.mark.parametrize("sign", [1, -1])
def test_last_exit_either_edge(sign):
    base = exponential(0.35, 1.35, 50e-9)
    ring = lambda t: base(t) + (sign * 3e-3 if 7.5e-6 <= t < 8.0e-6 else 0.0)
    figures, faults = settle_post.settle(ROW, wave(ring))
    assert figures["settle_us"] == pytest.approx(1.4, abs=0.002)
    assert faults == []


# Steps, photodiode and figures in their units
def test_steps_and_photodiode():
    figures, faults = settle_post.settle(ROW, wave(exponential(0.35, 1.35, 50e-9), pd=lambda t: 0.4))
    assert figures["out_step_mv"] == pytest.approx(1000, abs=0.5)
    assert figures["column_step_mv"] == pytest.approx(250, abs=0.1)
    assert figures["pd_min_v"] == pytest.approx(0.4)
    assert faults == []


def test_photodiode_below_zero_fails():
    dip = lambda t: -0.05 if 6.0e-6 < t < 6.5e-6 else 0.6
    _, faults = settle_post.settle(ROW, wave(exponential(0.35, 1.35, 50e-9), pd=dip))
    assert any("photodiode" in fault for fault in faults)


def test_short_column_step_fails():
    column = lambda t: 1.7 if t < TTX + 10e-9 else 1.465
    _, faults = settle_post.settle(ROW, wave(exponential(0.35, 1.29, 50e-9), column=column))
    assert any("column step" in fault for fault in faults)


def test_short_output_step_fails():
    _, faults = settle_post.settle(ROW, wave(exponential(0.35, 1.25, 50e-9)))
    assert any("OUT stepped" in fault for fault in faults)


# The flat OUT of the test case: no crossing and no step, so the bench fails
def test_flat_out_case_fails(tmp_path, capsys):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    shutil.copy(ROOT / "tests" / "cases" / "settle_flat.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "settle_flat.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert settle_post.main(["--dir", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "never crosses" in error
    assert "OUT stepped" in error


def test_missing_and_garbled_fail(tmp_path):
    assert settle_post.main(["--dir", str(tmp_path)]) == 1
    write(tmp_path, wave(exponential(0.35, 1.35, 50e-9)))
    assert settle_post.main(["--dir", str(tmp_path)]) == 0
    with (tmp_path / "settle_wave.txt").open("a") as file:
        file.write("2.9e-05 garbled\n")
    assert settle_post.main(["--dir", str(tmp_path)]) == 1
    write(tmp_path, wave(exponential(0.35, 1.35, 50e-9)), {"ttx_us": 6.6, "tpd_us": 5.45})
    assert settle_post.main(["--dir", str(tmp_path)]) == 1


# Clean 100 ns step, and the time since TX
def clean(t):
    return exponential(0.35, 1.35, 100e-9)(t)


def since_tx(t):
    return max(0.0, t - TTX)


def test_clean_step_has_stopped():
    figures, faults = settle_post.settle(ROW, wave(clean))
    assert faults == []
    assert figures["out_creep_mv"] == pytest.approx(0, abs=1e-4)
    assert figures["out_move_mv"] == pytest.approx(0, abs=1e-4)
    assert figures["out_step_mv"] == pytest.approx(1000, abs=0.01)


# A 1 mV tail of the gate filter's 13 us gives a known creep, yet has slowed below the stop limit by the end
def test_slow_tail_creep_known():
    tail = lambda t: clean(t) + 1e-3 * math.exp(-since_tx(t) / 13e-6)
    figures, faults = settle_post.settle(ROW, wave(tail))
    assert figures["out_creep_mv"] == pytest.approx(math.exp(-2 / 13) - math.exp(-12 / 13), rel=0.02)
    assert figures["out_move_mv"] == pytest.approx(math.exp(-20.05 / 13) - math.exp(-21.95 / 13), rel=0.02)
    assert faults == []


# The same tail at 10 mV still moves 0.29 mV over the last 2 us, so the stop check fails
def test_slow_tail_fails_stop_check():
    tail = lambda t: clean(t) + 10e-3 * math.exp(-since_tx(t) / 13e-6)
    figures, faults = settle_post.settle(ROW, wave(tail))
    assert figures["out_move_mv"] == pytest.approx(10 * (math.exp(-20.05 / 13) - math.exp(-21.95 / 13)), rel=0.02)
    assert any("still moves" in fault and "last 2 us" in fault for fault in faults)


# A leakage droop of 0.01 mV/us, either way; the period centres span 1.9 us at the end and 9.9 us in the creep window
@pytest.mark.parametrize("slope", [10.0, -10.0])
def test_linear_droop(slope):
    droop = lambda t: clean(t) + slope * since_tx(t)
    figures, faults = settle_post.settle(ROW, wave(droop))
    assert faults == []
    assert figures["out_move_mv"] == pytest.approx(0.019, rel=0.03)
    assert figures["out_creep_mv"] == pytest.approx(0.099, rel=0.03)


# The latch's kickback at the strobe rate averages out over each period
@pytest.mark.parametrize("kick", [
    lambda phase: 0.2e-3 * phase,
    lambda phase: 0.2e-3 * math.exp(-phase * PERIOD / 5e-9),
])
def test_strobe_kickback_passes(kick):
    kicked = lambda t: clean(t) + (kick(((t - STROBE) / PERIOD) % 1.0) if t >= STROBE else 0.0)
    rows = wave(kicked)
    tail = [o for t, o, c, p in rows if t >= END - 2e-6]
    assert max(tail) - min(tail) > 0.15e-3
    figures, faults = settle_post.settle(ROW, rows)
    assert faults == []
    assert figures["out_move_mv"] == pytest.approx(0, abs=0.003)
    assert figures["out_creep_mv"] == pytest.approx(0, abs=0.003)


def test_run_ending_early_fails():
    with pytest.raises(settle_post.Bad, match="20.00 us after TX, before 22 us"):
        settle_post.settle(ROW, wave(clean, end=TTX + 20e-6))


@pytest.mark.parametrize("name", ["tstrobe_us", "strobe_ns"])
def test_row_without_strobe_fails(tmp_path, capsys, name):
    write(tmp_path, wave(clean), {key: value for key, value in ROW.items() if key != name})
    assert settle_post.main(["--dir", str(tmp_path)]) == 1
    assert name in capsys.readouterr().err


def test_zero_strobe_period_fails():
    with pytest.raises(settle_post.Bad):
        settle_post.settle({**ROW, "strobe_ns": 0.0}, wave(clean))


def test_run_shorter_than_row_fails():
    with pytest.raises(settle_post.Bad):
        settle_post.settle(ROW, wave(exponential(0.35, 1.35, 50e-9), end=6.0e-6))


def test_time_going_back_fails(tmp_path):
    rows = wave(exponential(0.35, 1.35, 50e-9))
    rows[500], rows[501] = rows[501], rows[500]
    write(tmp_path, rows)
    assert settle_post.main(["--dir", str(tmp_path)]) == 1
