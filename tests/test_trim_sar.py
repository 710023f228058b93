import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_trim_sar_bench(tmp_path):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp must be installed"

    image = tmp_path / "trim_sar_tb.vvp"
    build = subprocess.run(
        [iverilog, "-g2012", "-o", str(image), str(ROOT / "tests/cases/trim_sar_tb.sv"), str(ROOT / "rtl/trim_sar.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=120)
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr

    # vvp can exit 0 on a crashed bench, so the summary line must be present too
    summary = [line for line in run.stdout.splitlines() if line.endswith(" failed")]
    assert summary and summary[-1].endswith(" 0 failed"), run.stdout
    assert "FAIL" not in run.stdout
