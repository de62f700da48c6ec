# Tests of the trim DAC schematic writer
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WRITER = ROOT / "xschem/gen_trimdac.py"


def run(folder):
    return subprocess.run([sys.executable, str(WRITER), "--dir", str(folder)], capture_output=True, text=True)


def test_output_matches_committed(tmp_path):
    # Write into a scratch folder
    result = run(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    # Compare byte for byte
    written = (tmp_path / "kaycol_trimdac.sch").read_bytes()
    committed = (ROOT / "xschem/kaycol_trimdac.sch").read_bytes()
    assert written == committed, "kaycol_trimdac.sch differs from the output of xschem/gen_trimdac.py"
    assert [path.name for path in tmp_path.iterdir()] == ["kaycol_trimdac.sch"]


def test_missing_folder_fails(tmp_path):
    # Point at a folder that does not exist
    missing = tmp_path / "absent"
    result = run(missing)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert not missing.exists()
