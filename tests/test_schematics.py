# Tests of the schematic generators
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATORS = {
    "gen_cells.py": ["kaycol_pixel", "kaycol_colload", "kaycol_sampler", "kaycol_ota", "kaycol_bias",
                     "kaycol_latch", "kaycol_trimdac"],
}


def run(script, folder):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / script), "--dir", str(folder)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("script", sorted(GENERATORS))
def test_output_matches_committed(script, tmp_path):
    # Generate into a scratch folder
    result = run(script, tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    # Compare byte for byte
    for cell in GENERATORS[script]:
        print(f"comparing {cell}.sch")
        written = (tmp_path / f"{cell}.sch").read_bytes()
        committed = (ROOT / "xschem" / f"{cell}.sch").read_bytes()
        assert written == committed, f"{cell}.sch differs from scripts/{script} output"
    assert sorted(path.stem for path in tmp_path.iterdir()) == sorted(GENERATORS[script])


@pytest.mark.parametrize("script", sorted(GENERATORS))
def test_missing_folder_fails(script, tmp_path):
    # Point at a folder that does not exist
    missing = tmp_path / "absent"
    result = run(script, missing)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert not missing.exists()
