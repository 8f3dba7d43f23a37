import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

pytestmark = pytest.mark.skipif(
    not all(shutil.which(tool) for tool in ("iverilog", "vvp", "yosys", "make")), reason="needs Icarus, Yosys and make"
)


# the bench runs in a copy, with its own build folder
@pytest.fixture
def tree(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copytree(ROOT / "logic", tmp_path / "logic")
    return tmp_path


def bench(tree):
    return subprocess.run(["sh", "logic/bench.sh"], cwd=tree, capture_output=True, text=True)


def use_testbench(tree, case):
    shutil.copy(CASES / case, tree / "logic" / "benlift_seq_tb.sv")


def test_clean_sequencer():
    result = subprocess.run(["sh", "logic/bench.sh"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "fails = 0\nx_outputs = 0\n"


def test_fails_add_up_over_rtl_and_gate_runs(tree):
    use_testbench(tree, "logic_tb_three_fails.sv")
    result = bench(tree)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "fails = 6\nx_outputs = 0\n"


# flip-flops that reset only at a clock edge are unknown at the two checks before the clock runs
def test_core_reset_at_the_clock_only(tree):
    source = tree / "logic" / "benlift_seq.sv"
    text = source.read_text()
    asynchronous = "always_ff @(posedge clock or negedge core_rst_n)"
    assert text.count(asynchronous) == 2
    source.write_text(text.replace(asynchronous, "always_ff @(posedge clock)"))
    result = bench(tree)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[1] == "x_outputs = 4"
    assert int(result.stdout.splitlines()[0].split("=")[1]) > 0


@pytest.mark.parametrize("case", ["logic_tb_silent.sv", "logic_tb_twice.sv", "logic_tb_vvp_error.sv"])
def test_unreadable_testbench_fails(tree, case):
    use_testbench(tree, case)
    result = bench(tree)
    assert result.returncode != 0
    assert "fails =" not in result.stdout


def test_rtl_that_does_not_compile_fails(tree):
    with open(tree / "logic" / "benlift_seq.sv", "a") as source:
        source.write("module broken (\n")
    result = bench(tree)
    assert result.returncode != 0
    assert result.stdout == ""
