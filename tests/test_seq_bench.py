import subprocess
import sys
from pathlib import Path

import pytest

import icarus

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ["--model", "tests/cases/column_standin.sv"]


def bench(*arguments, work):
    return subprocess.run([sys.executable, "benches/seq_bench.py", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(work)})


def test_figure_read_once():
    assert icarus.figure("213 checks\nfailures = 3\n", "failures") == 3
    assert icarus.figure("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "213 checks\n",
    "failures = 0\nfailures = 0\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 0\nVVP ERROR: %cmp/u operand width mismatch\n",
    "FATAL: column_model: cannot open params\nfailures = 0\n",
])
def test_figure_garbled_fails(text):
    with pytest.raises(RuntimeError):
        icarus.figure(text, "failures")


def test_bench_against_standin(tmp_path):
    result = bench(*STANDIN, "--params", "tests/cases/column_standin.params", work=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "failures = 0"


def test_bench_without_params_fails(tmp_path):
    result = bench(*STANDIN, "--params", "tests/cases/no_such.params", work=tmp_path)
    assert result.returncode != 0
    assert "failures = 0" not in result.stdout


def test_bench_with_params_the_model_rejects_fails(tmp_path):
    params = tmp_path / "short.params"
    params.write_text("read_ns_a 30\n")
    result = bench(*STANDIN, "--params", str(params), work=tmp_path)
    assert result.returncode != 0
    assert "failures = 0" not in result.stdout


def test_bench_without_model_fails(tmp_path):
    result = bench("--model", "tests/cases/no_such_model/*.sv", "--params", "tests/cases/column_standin.params",
                   work=tmp_path)
    assert result.returncode != 0


def test_reset_test_counts_unknown_bits(tmp_path):
    sources = [ROOT / "tests/cases/sequencer_unknown_outputs.sv", ROOT / "benches/seq_reset.sv"]
    text = icarus.simulate(sources, tmp_path, "unknown", "seq_reset")
    assert icarus.figure(text, "unknown_outputs") == 12
