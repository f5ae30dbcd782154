"""Tests of the logic bench's script (scripts/logic_bench.py): a bench that stopped early,
printed a figure twice or not at all, or checked nothing gives an error and no figure;
a missing model or an RTL that does not compile ends it with exit 1 and no figure; the
reset test counts an output that reset leaves unknown."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402

SCRIPT = ROOT / "scripts" / "logic_bench.py"
RTL = ROOT / "rtl" / "vetiq_enc.sv"

GOOD_BENCH = """logic bench: seed 5eed1a7e
FAIL at 1.200 ns: after EN fell: I word 0000000_0000001, expected 0000000_0000000 (I code 0)
word_checks = 400
model_checks = 20
latency_checks = 10
model_updates = 800
checks = 430
failures = 1
logic_bench_end
"""


def run_script(*args, tmp_path):
    return subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "out"), *args],
                          capture_output=True, text=True, cwd=ROOT)


def test_parse_reads_the_figures():
    f = logic_bench.parse(GOOD_BENCH, "bench")
    assert f["checks"] == 430 and f["failures"] == 1 and f["word_checks"] == 400


@pytest.mark.parametrize("broken, why", [
    (GOOD_BENCH.replace("logic_bench_end\n", ""), "end line"),
    (GOOD_BENCH.replace("failures = 1\n", ""), "missing"),
    (GOOD_BENCH.replace("checks = 430\n", "checks = 430\nchecks = 430\n"), "twice"),
    (GOOD_BENCH.replace("checks = 430\n", "checks = 0\n"), "checked nothing"),
    ("", "end line"),
])
def test_parse_refuses_a_broken_run(broken, why):
    with pytest.raises(logic_bench.BenchError, match=why):
        logic_bench.parse(broken, "bench")


def test_missing_model_is_an_error(tmp_path):
    r = run_script("--model", str(tmp_path / "no_model.sv"), tmp_path=tmp_path)
    assert r.returncode == 1
    assert "missing file" in r.stderr
    assert "failures =" not in r.stdout and "reset_unknowns =" not in r.stdout


def test_rtl_that_does_not_compile_is_an_error(tmp_path):
    bad = tmp_path / "enc.sv"
    bad.write_text(RTL.read_text().replace("endmodule", ""))
    r = run_script("--rtl", str(bad), "--only", "reset", tmp_path=tmp_path)
    assert r.returncode == 1
    assert "iverilog failed" in r.stderr
    assert "reset_unknowns =" not in r.stdout


def test_reset_test_passes_the_encoder(tmp_path):
    r = run_script("--only", "reset", tmp_path=tmp_path)
    assert r.returncode == 0, r.stderr
    figs = dict(ln.split(" = ") for ln in r.stdout.splitlines() if " = " in ln)
    assert int(figs["reset_checks"]) > 1000
    assert int(figs["reset_unknowns"]) == 0


def test_reset_test_counts_a_word_that_reset_leaves_unknown(tmp_path):
    # the I word left out of the reset branch: its 14 bits stay X while EN is low
    text = RTL.read_text()
    clear = "      iw  <= '0;\n"
    assert text.count(clear) == 1
    mutant = tmp_path / "enc.sv"
    mutant.write_text(text.replace(clear, ""))
    r = run_script("--rtl", str(mutant), "--only", "reset", tmp_path=tmp_path)
    assert r.returncode == 0, r.stderr
    figs = dict(ln.split(" = ") for ln in r.stdout.splitlines() if " = " in ln)
    assert int(figs["reset_unknowns"]) == 14
    assert "UNKNOWN at" in r.stdout
