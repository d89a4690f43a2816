import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_start_and_done_handshake(tmp_path):
    image = tmp_path / "handshake.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/bist_seq.sv"),
                    str(ROOT / "tests/cases/handshake_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert summary, result.stdout
    assert int(summary.group(1)) > 0
    assert int(summary.group(2)) == 0, result.stdout
