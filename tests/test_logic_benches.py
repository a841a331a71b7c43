import subprocess
import sys
from pathlib import Path

import pytest

from logic_bench import BenchError, read_count

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_clean_bench_reads_zero():
    assert read_count(case("logic_bench_clean.txt"), "failures", "FAIL") == (0, [])


def test_failed_checks_are_counted_and_shown():
    count, lines = read_count(case("logic_bench_failed.txt"), "failures", "FAIL")
    assert count == 3
    assert lines[0].startswith("FAIL   437.500 ns: slot 0")


def test_bench_stopped_before_its_end_is_an_error():
    with pytest.raises(BenchError, match="did not reach its end"):
        read_count(case("logic_bench_stopped.txt"), "failures", "FAIL")


def test_count_disagreeing_with_the_fail_lines_is_an_error():
    with pytest.raises(BenchError, match="2 lines starting with FAIL"):
        read_count(case("logic_bench_miscounted.txt"), "failures", "FAIL")


def test_reset_counts():
    assert read_count(case("logic_reset_clean.txt"), "unknown_outputs", "UNKNOWN")[0] == 0
    assert read_count(case("logic_reset_unknown.txt"), "unknown_outputs", "UNKNOWN")[0] == 2


def test_count_printed_twice_is_an_error():
    with pytest.raises(BenchError, match="2 lines"):
        read_count(case("logic_reset_twice.txt"), "unknown_outputs", "UNKNOWN")


@pytest.mark.parametrize("script", ["logic_bench.py", "logic_reset.py"])
def test_script_without_run_folder_fails(script, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / script)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no run folder" in result.stderr


def test_script_without_sources_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "logic_bench.py"), str(tmp_path / "run")],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
