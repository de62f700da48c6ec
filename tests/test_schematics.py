# Tests of the schematic generator
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["kaycol_pixel", "kaycol_colload", "kaycol_sampler", "kaycol_ota", "kaycol_bias", "kaycol_latch",
         "kaycol_trimdac"]


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "scripts/gen_cells.py"), "--dir", str(folder)],
                          capture_output=True, text=True)


def test_output_matches_committed(tmp_path):
    # Generate into a scratch folder
    result = run(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    # Compare byte for byte
    for cell in CELLS:
        print(f"comparing {cell}.sch")
        written = (tmp_path / f"{cell}.sch").read_bytes()
        committed = (ROOT / "xschem" / f"{cell}.sch").read_bytes()
        assert written == committed, f"{cell}.sch differs from the output of scripts/gen_cells.py"
    assert sorted(path.stem for path in tmp_path.iterdir()) == sorted(CELLS)


def test_missing_folder_fails(tmp_path):
    # Point at a folder that does not exist
    missing = tmp_path / "absent"
    result = run(missing)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert not missing.exists()
