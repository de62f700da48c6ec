# Tests of the read-noise estimate
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import noise_post  # noqa: E402

BOLTZMANN = 1.380649e-23


def write_run(folder, phase, shares, total=None):
    lines = [f"onoise_total = {total if total is not None else math.sqrt(sum(v * v for v in shares.values())):.6e}"]
    for device, value in shares.items():
        lines.append(f"onoise_total.{device} = {value:.6e}")
        lines.append(f"onoise_total.{device}.id = {value:.6e}")
    (folder / f"{phase}.noise.txt").write_text("\n".join(lines) + "\n")


def run(folder, *words):
    return noise_post.main(["--dir", str(folder), "--temp", "27", *words])


def figure(capsys):
    last = capsys.readouterr().out.strip().splitlines()[-1]
    name, value = last.split(" = ")
    assert name == "read_noise_uv"
    return float(value)


def test_shares_add_in_power(tmp_path, capsys):
    write_run(tmp_path, "amp", {"m.xa.m1": 3e-6, "m.xb.m2": 4e-6})
    assert run(tmp_path, "--phase", "amp:1") == 0
    assert figure(capsys) == pytest.approx(5.0, abs=0.01)


def test_components_dropped_and_like_names_kept():
    values = {"onoise_total": 5e-6, "onoise_total.m.xa.m1": 3e-6, "onoise_total.m.xa.m1.id": 3e-6,
              "onoise_total.m.xa.m10": 4e-6, "onoise_total.m.xa.m10_thermal": 4e-6}
    assert noise_post.device_shares(values) == {"m.xa.m1": 3e-6, "m.xa.m10": 4e-6}


def test_divisor_refers_to_column(tmp_path, capsys):
    write_run(tmp_path, "amp", {"m.xa.m1": 8e-6})
    assert run(tmp_path, "--phase", "amp:4") == 0
    assert figure(capsys) == pytest.approx(2.0, abs=0.01)


def test_phases_add_in_power(tmp_path, capsys):
    write_run(tmp_path, "amp", {"m.xa.m1": 12e-6})
    write_run(tmp_path, "reset", {"m.xa.m1": 4e-6})
    assert run(tmp_path, "--phase", "amp:4", "--phase", "reset:1") == 0
    assert figure(capsys) == pytest.approx(5.0, abs=0.01)


def test_sampled_charge_is_kt_over_c(tmp_path, capsys):
    write_run(tmp_path, "amp", {"m.xa.m1": 1e-9})
    assert run(tmp_path, "--phase", "amp:1", "--sampled", "2e-12:0.5e-12") == 0
    expected = math.sqrt(BOLTZMANN * 300.15 * 2.5e-12) / 2e-12 * 1e6
    assert figure(capsys) == pytest.approx(expected, rel=1e-3)


def test_dropped_share_is_left_out(tmp_path, capsys):
    write_run(tmp_path, "reset", {"m.xa.m1": 3e-6, "m.xs.m9": 4e-6})
    assert run(tmp_path, "--phase", "reset:1", "--drop", "m.xs.m9") == 0
    assert figure(capsys) == pytest.approx(3.0, abs=0.01)


def test_replaced_share_uses_conductance(tmp_path, capsys):
    # A 10 kOhm channel into 1 pF gives kT/C whatever the kit's own share says
    write_run(tmp_path, "amp", {"m.xs.m1": 1e-6})
    (tmp_path / "amp.sw.gds.txt").write_text("gds = 1.0e-04\n")
    rows = []
    for step in range(0, 241):
        frequency = 10 ** (3 + step / 20)
        rows.append(f" {frequency:.8e} {1e4 / math.hypot(1, 2 * math.pi * frequency * 1e4 * 1e-12):.8e}")
    (tmp_path / "amp.sw.z.txt").write_text("\n".join(rows) + "\n")
    assert run(tmp_path, "--phase", "amp:1", "--replace", "sw:m.xs.m1") == 0
    assert figure(capsys) == pytest.approx(math.sqrt(BOLTZMANN * 300.15 / 1e-12) * 1e6, rel=0.01)


@pytest.mark.parametrize("damage", ["missing", "garbled", "negative", "nan", "not_adding", "no_device"])
def test_bad_input_fails(tmp_path, damage):
    write_run(tmp_path, "amp", {"m.xa.m1": 3e-6, "m.xb.m2": 4e-6})
    path = tmp_path / "amp.noise.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text() + "onoise_total.m.xc.m3 ==> 1e-6\n")
    elif damage == "negative":
        write_run(tmp_path, "amp", {"m.xa.m1": -3e-6}, total=3e-6)
    elif damage == "nan":
        path.write_text(path.read_text().replace("3.000000e-06", "nan", 1))
    elif damage == "not_adding":
        write_run(tmp_path, "amp", {"m.xa.m1": 3e-6}, total=9e-6)
    elif damage == "no_device":
        path.write_text("onoise_total = 1e-6\n")
    assert run(tmp_path, "--phase", "amp:1") == 1


def test_missing_replacement_fails(tmp_path):
    write_run(tmp_path, "amp", {"m.xa.m1": 3e-6})
    assert run(tmp_path, "--phase", "amp:1", "--replace", "sw:m.xa.m1") == 1
    assert run(tmp_path, "--phase", "amp:1", "--replace", "sw:m.xq.m7") == 1


def test_missing_temperature_fails(tmp_path, monkeypatch):
    write_run(tmp_path, "amp", {"m.xa.m1": 3e-6})
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise_post.main(["--dir", str(tmp_path), "--phase", "amp:1"]) == 1


@pytest.mark.parametrize("celsius", [-40, 85])
def test_lone_switch_gives_kt_over_c(tmp_path, celsius):
    # Simulate the kit's thick-oxide switch into 1 pF and correct its share
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = (ROOT / "tests/cases/noise_switch.sp").read_text()
    deck = deck.replace("@PDK_ROOT@", os.environ.get("PDK_ROOT", "/opt/pdk")).replace("@TEMP@", str(celsius))
    (tmp_path / "lone.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "lone.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    done = subprocess.run([sys.executable, str(ROOT / "scripts/noise_post.py"), "--dir", str(tmp_path),
                           "--temp", str(celsius), "--phase", "lone:1", "--replace", "sw:m.xm1.msky130_fd_pr__nfet_g5v0d10v5"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    value = float(done.stdout.strip().splitlines()[-1].split(" = ")[1])
    expected = math.sqrt(BOLTZMANN * (celsius + 273.15) / 1e-12) * 1e6
    assert value == pytest.approx(expected, rel=0.03)


def write_bands(folder, phase, shares):
    for band, value in enumerate(shares):
        write_run(folder, phase, {"m.xa.m1": value})
        (folder / f"{phase}.noise.txt").rename(folder / f"{phase}.noise.{band}")


def test_bands_add_in_power(tmp_path, capsys):
    write_bands(tmp_path, "amp", [3e-6, 4e-6])
    assert run(tmp_path, "--phase", "amp:1", "--bands", "1e3:1e4:2") == 0
    assert figure(capsys) == pytest.approx(5.0, abs=0.01)


def test_cds_cancels_low_frequencies(tmp_path, capsys):
    # Four bands a decade wide: 1 kHz to 10 MHz, samples 1.55 us apart
    write_bands(tmp_path, "amp", [40e-6, 0, 0, 0])
    assert run(tmp_path, "--phase", "amp:1", "--bands", "1e3:1e7:1", "--cds", "1.55e-6") == 0
    assert figure(capsys) < 40 * 0.05
    write_bands(tmp_path, "amp", [0, 0, 0, 40e-6])
    assert run(tmp_path, "--phase", "amp:1", "--bands", "1e3:1e7:1", "--cds", "1.55e-6") == 0
    assert figure(capsys) == pytest.approx(40.0, rel=0.05)


def test_cds_weight_doubles_at_the_half_period():
    assert noise_post.cds_weight(1 / (2 * 1.55e-6), 1.55e-6) == pytest.approx(2.0)
    assert noise_post.cds_weight(1 / 1.55e-6, 1.55e-6) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("words", [["--bands", "1e3:1e4:3"], ["--cds", "1e-6"], ["--bands", "1e3:1e5:1", "--cds=-1e-6"]])
def test_bad_bands_fail(tmp_path, words):
    write_bands(tmp_path, "amp", [3e-6, 4e-6])
    assert run(tmp_path, "--phase", "amp:1", *words) == 1


def test_missing_band_fails(tmp_path):
    write_bands(tmp_path, "amp", [3e-6])
    assert run(tmp_path, "--phase", "amp:1", "--bands", "1e3:1e5:1") == 1


def write_comparator_bands(folder, phase, shares_by_band, gains):
    """Bands of a comparator run: output shares, with inoise_total from each band's own gain."""
    for band, (shares, gain) in enumerate(zip(shares_by_band, gains)):
        total = math.sqrt(sum(v * v for v in shares.values()))
        lines = [f"onoise_total = {total:.6e}", f"inoise_total = {total / gain:.6e}"]
        lines += [f"onoise_total.{device} = {value:.6e}" for device, value in shares.items()]
        (folder / f"{phase}.noise.{band}").write_text("\n".join(lines) + "\n")


def test_both_samples_double_the_white_noise(tmp_path, capsys):
    # A band far above 1/T: 2 sin^2 averages 1, 4 sin^2 averages 2
    write_bands(tmp_path, "amp", [0, 0, 0, 40e-6])
    assert run(tmp_path, "--phase", "amp:1", "--bands", "1e3:1e7:1", "--cds", "1.55e-6") == 0
    one = figure(capsys)
    assert run(tmp_path, "--phase", "amp:1", "--bands", "1e3:1e7:1", "--cds", "1.55e-6", "--both", "amp") == 0
    assert figure(capsys) == pytest.approx(one * math.sqrt(2), rel=0.02)


def test_referred_phase_uses_the_lowest_band_gain(tmp_path, capsys):
    # Output noise 30 and 40 uV in two bands, gain 10 in the lowest band and 2 above its pole:
    # the comparator sees 50 uV at its output, 5 uV at its input.
    write_comparator_bands(tmp_path, "comp", [{"m.xcompn.m1": 30e-6}, {"m.xcompn.m1": 40e-6}], [10.0, 2.0])
    assert run(tmp_path, "--phase", "comp:1", "--bands", "1e3:1e5:1", "--referred", "comp") == 0
    assert figure(capsys) == pytest.approx(5.0, abs=0.01)


def test_keep_counts_only_the_named_devices(tmp_path, capsys):
    write_comparator_bands(tmp_path, "comp", [{"m.xcompn.m1": 30e-6, "m.xpix.msf": 40e-6, "rcrl1": 40e-6}], [1.0])
    assert run(tmp_path, "--phase", "comp:1", "--bands", "1e3:1e4:1", "--keep", "comp:xcompn,rcr") == 0
    assert figure(capsys) == pytest.approx(50.0, abs=0.01)
    write_comparator_bands(tmp_path, "comp", [{"m.xpix.msf": 40e-6}], [1.0])
    assert run(tmp_path, "--phase", "comp:1", "--bands", "1e3:1e4:1", "--keep", "comp:xcompn") == 1


def test_quantisation_of_two_conversions(tmp_path, capsys):
    write_run(tmp_path, "amp", {"m.xa.m1": 1e-12})
    assert run(tmp_path, "--phase", "amp:1", "--quantised", "1.2e-3:2") == 0
    assert figure(capsys) == pytest.approx(1.2e3 / math.sqrt(6), rel=1e-3)


def test_worst_interval_is_the_figure_in_either_order(tmp_path, capsys):
    # A band at 1 to 10 kHz: the longer interval keeps more of it
    write_bands(tmp_path, "amp", [40e-6, 0])
    assert run(tmp_path, "--phase", "amp:1", "--bands", "1e3:1e5:1", "--cds", "2e-6", "--cds", "20e-6") == 0
    forward = figure(capsys)
    assert run(tmp_path, "--phase", "amp:1", "--bands", "1e3:1e5:1", "--cds", "20e-6", "--cds", "2e-6") == 0
    assert figure(capsys) == pytest.approx(forward)
    assert run(tmp_path, "--phase", "amp:1", "--bands", "1e3:1e5:1", "--cds", "2e-6") == 0
    assert figure(capsys) < forward


@pytest.mark.parametrize("words", [["--both", "comp"], ["--referred", "comp"], ["--quantised", "0:2"]])
def test_bad_conversion_options_fail(tmp_path, words):
    write_run(tmp_path, "amp", {"m.xa.m1": 3e-6})
    assert run(tmp_path, "--phase", "amp:1", *words) == 1
