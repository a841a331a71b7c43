import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = sorted((ROOT / "tests" / "rtl").glob("tb_*.sv"))


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def test_benches_found():
    assert SOURCES and BENCHES


@pytest.mark.parametrize("bench", BENCHES, ids=lambda path: path.stem)
def test_rtl_bench(bench, tmp_path):
    image = tmp_path / f"{bench.stem}.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", bench.stem, "-o", str(image), *map(str, SOURCES), str(bench)],
        capture_output=True,
        text=True,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    failures = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert not failures, "\n".join(failures[:20])
    assert f"PASS {bench.stem}" in log, log[-2000:]
    assert run.returncode == 0, log[-2000:]
