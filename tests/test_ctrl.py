import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "lna_ctrl_seq_tb.sv"
GATES = ROOT / "build" / "ctrl" / "lna_ctrl_syn.v"
ICARUS_CELLS = ROOT / "build" / "ctrl" / "cells_icarus.v"
KIT_UDP = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"


def run_sequence(tmp_path, sources):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    for source in sources:
        if not source.exists():
            pytest.fail(f"missing {source}; run make build first")
    image = tmp_path / "sequence.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "lna_ctrl_seq_tb", "-o", str(image), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    return result.stdout


def test_sequence_rtl(tmp_path):
    output = run_sequence(tmp_path, [BENCH, ROOT / "rtl" / "lna_ctrl.sv"])
    assert "PASS lna_ctrl sequence" in output, output


def test_sequence_gates(tmp_path):
    output = run_sequence(tmp_path, [BENCH, GATES, ICARUS_CELLS, KIT_UDP])
    assert "PASS lna_ctrl sequence" in output, output


def test_sequence_catches_short_settle_count(tmp_path):
    rtl = (ROOT / "rtl" / "lna_ctrl.sv").read_text()
    assert "SETTLE_CYCLES = 8" in rtl
    broken = tmp_path / "lna_ctrl_short.sv"
    broken.write_text(rtl.replace("SETTLE_CYCLES = 8", "SETTLE_CYCLES = 7"))
    output = run_sequence(tmp_path, [BENCH, broken])
    assert "FAILED lna_ctrl sequence" in output, output


def test_ctrl_bench():
    result = subprocess.run(["python3", str(ROOT / "benches" / "ctrl.py")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "failures = 0" in result.stdout.splitlines(), result.stdout
    assert "reset_unknown = 0" in result.stdout.splitlines(), result.stdout
