# Tests of the column load's compliance measurement
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import colload_post  # noqa: E402

RESET = 1.7


def sweep(current, start=RESET, end=0.3, step=2e-3, bias=1.6e-6):
    """Rows of column level, column current and bias current, falling from start."""
    count = int(round((start - end) / step))
    return [(start - i * step, current(start - i * step), bias) for i in range(count + 1)]


def write(folder, rows, reset=RESET):
    (folder / "colload_reset.txt").write_text(f"reset_level_v = {reset}\n")
    lines = [f"{t:.9e} {v:.9e} {t:.9e} {i:.9e} {t:.9e} {b:.9e}\n" for t, (v, i, b) in enumerate(rows)]
    (folder / "colload_sweep.txt").write_text("".join(lines))


def knee(level, slope):
    """10 uA flat down to level, then falling by slope (share a volt) below it."""
    return lambda v: 10e-6 * (1 - slope * max(0.0, level - v))


# A known knee gives the level where the current is 2% down
def test_known_exit():
    figures, faults, _ = colload_post.compliance(RESET, sweep(knee(0.6, 0.2)))
    assert figures["compliance_v"] == pytest.approx(0.6 - 0.02 / 0.2, abs=1e-3)
    assert figures["current_ua"] == pytest.approx(10.0)
    assert figures["current_065_pct"] == pytest.approx(100.0)
    assert faults == []


# Twice the slope halves the distance below the knee
def test_slope_scales():
    one, _, _ = colload_post.compliance(RESET, sweep(knee(0.6, 0.2)))
    two, _, _ = colload_post.compliance(RESET, sweep(knee(0.6, 0.4)))
    assert 0.6 - two["compliance_v"] == pytest.approx((0.6 - one["compliance_v"]) / 2, rel=0.02)


# A current that rises out of the band counts as well as one that falls
@pytest.mark.parametrize("sign", [1, -1])
def test_either_direction(sign):
    current = lambda v: 10e-6 * (1 + sign * 0.1 * max(0.0, 1.0 - v))
    figures, _, _ = colload_post.compliance(RESET, sweep(current))
    assert figures["compliance_v"] == pytest.approx(0.8, abs=1e-3)


# A flat current holds down to the sweep's end, which is the figure
def test_flat_reads_sweep_end():
    figures, _, notes = colload_post.compliance(RESET, sweep(lambda v: 10e-6))
    assert figures["compliance_v"] == pytest.approx(0.3)
    assert notes


def test_dead_bias_fails():
    _, faults, _ = colload_post.compliance(RESET, sweep(lambda v: 10e-6, bias=0.0))
    assert any("did not start" in fault for fault in faults)


def test_sweep_off_reset_fails():
    with pytest.raises(colload_post.Bad):
        colload_post.compliance(RESET, sweep(lambda v: 10e-6, start=2.0))


def test_short_sweep_fails():
    with pytest.raises(colload_post.Bad):
        colload_post.compliance(RESET, sweep(lambda v: 10e-6, end=0.5))


def test_missing_and_garbled_fail(tmp_path):
    assert colload_post.main(["--dir", str(tmp_path)]) == 1
    write(tmp_path, sweep(knee(0.6, 0.2)))
    assert colload_post.main(["--dir", str(tmp_path)]) == 0
    with (tmp_path / "colload_sweep.txt").open("a") as file:
        file.write("9999 garbled\n")
    assert colload_post.main(["--dir", str(tmp_path)]) == 1
    write(tmp_path, sweep(knee(0.6, 0.2)))
    (tmp_path / "colload_reset.txt").write_text("level = 1.7\n")
    assert colload_post.main(["--dir", str(tmp_path)]) == 1
