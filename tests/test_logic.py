import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/dac_registers.sv", "benches/dac_registers_tb.sv", "benches/logic_bench.sh",
           "tests/faults/register_reset.patch"]


def copy_tree(destination, leave_out=()):
    for name in SOURCES:
        if name not in leave_out:
            (destination / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, destination / name)
    return destination


def bench(root, output, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(output))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run(["bash", str(root / "benches" / "logic_bench.sh")], cwd=root, env=environment,
                          capture_output=True, text=True)


def figures(result):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE)}


def test_registers_pass_the_bench_and_the_reset_test(tmp_path):
    result = bench(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_register_without_reset_is_caught(tmp_path):
    root = copy_tree(tmp_path / "tree")
    subprocess.run(["patch", "-p1", "-i", "tests/faults/register_reset.patch"], cwd=root, check=True,
                   capture_output=True)
    result = bench(root, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["unknown_outputs"] == 4
    assert found["failures"] > 0


def test_missing_source_fails(tmp_path):
    root = copy_tree(tmp_path / "tree", leave_out=["rtl/dac_registers.sv"])
    result = bench(root, tmp_path / "out")
    assert result.returncode != 0
    assert figures(result) == {}


def test_missing_simulator_fails(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ["bash", "dirname", "mkdir", "grep", "cat", "tail", "head"]:
        (tools / name).symlink_to(shutil.which(name))
    result = bench(ROOT, tmp_path / "out", path=str(tools))
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr
    assert figures(result) == {}


@pytest.mark.parametrize("line, message", [
    ('$display("bench finished");', "did not finish"),
    ('$display("failures = %0d", failures);', "one line of failures"),
    ('$display("unknown_outputs = %0d", unknown_outputs);', "one line of unknown_outputs"),
])
def test_missing_end_or_figure_fails(tmp_path, line, message):
    root = copy_tree(tmp_path / "tree")
    testbench = root / "benches" / "dac_registers_tb.sv"
    text = testbench.read_text()
    assert line in text
    testbench.write_text(text.replace(line, ""))
    result = bench(root, tmp_path / "out")
    assert result.returncode != 0
    assert message in result.stderr
    assert figures(result) == {}
