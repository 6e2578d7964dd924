#!/usr/bin/env python3
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELL = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"

DESIGNS = {
    "rtl": [ROOT / "rtl/lna_ctrl.sv"],
    "gates": [ROOT / "build/ctrl/lna_ctrl_syn.v", ROOT / "build/ctrl/cells_icarus.v", STDCELL / "verilog/sg13g2_udp.v"],
}
BENCHES = {
    "lna_ctrl_tb": (ROOT / "benches/ctrl_tb.sv", re.compile(r"lna_ctrl_tb result: failures (\d+) checks (\d+)")),
    "lna_ctrl_reset_tb": (ROOT / "benches/ctrl_reset_tb.sv", re.compile(r"lna_ctrl_reset_tb result: unknown (\d+) checks (\d+)")),
}


def fail(message):
    print(f"ctrl: {message}", file=sys.stderr)
    sys.exit(1)


def simulate(top, design, work):
    bench, pattern = BENCHES[top]
    sources = [bench, *DESIGNS[design]]
    for source in sources:
        if not source.is_file():
            fail(f"missing {source}")
    image = work / f"{top}_{design}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        fail(f"{top} on {design} did not compile:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / f"{top}_{design}.log").write_text(run.stdout + run.stderr)
    found = pattern.search(run.stdout)
    if run.returncode != 0 or found is None:
        fail(f"{top} on {design} ended without its result (exit {run.returncode}):\n{run.stdout[-2000:]}{run.stderr}")
    count, checks = int(found.group(1)), int(found.group(2))
    if checks == 0:
        fail(f"{top} on {design} made no checks")
    print(f"{top} on {design}: {count} in {checks} checks")
    if count:
        print("\n".join(line for line in run.stdout.splitlines() if "result" not in line)[:4000])
    return count


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="ctrl_"))
    work.mkdir(parents=True, exist_ok=True)

    failures = sum(simulate("lna_ctrl_tb", design, work) for design in DESIGNS)
    unknown = sum(simulate("lna_ctrl_reset_tb", design, work) for design in DESIGNS)
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")


if __name__ == "__main__":
    main()
