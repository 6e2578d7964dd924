import os
import subprocess
from pathlib import Path

ERRORS = ("error", "fatal")
ABORTS = ("simulation(s) aborted", "timestep too small", "undefined parameter", "no such vector", "unable to open")


def kit():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def models():
    return kit() / "libs.tech" / "ngspice" / "models"


def corner_lines(corner):
    """Kit corner libraries and temperature of one corner of the limits, as signoff puts them."""
    folder = models()
    return [f".lib {folder}/cornerMOSlv.lib mos_{corner['process']}",
            f".lib {folder}/cornerRES.lib res_{corner['res']}",
            f".lib {folder}/cornerCAP.lib cap_{corner['cap']}",
            f".lib {folder}/cornerDIO.lib dio_{corner['process']}",
            f".temp {corner['temp']:g}"]


def spiceinit(folder, osdi=()):
    """Start-up file beside the deck: one thread, the kit's OSDI models, read from the kit's own,
    and any more that are given."""
    source = kit() / "libs.tech" / "ngspice" / ".spiceinit"
    lines = ["set num_threads=1"]
    lines += [line.strip() for line in source.read_text().splitlines() if line.strip().startswith("osdi")]
    lines += [f"osdi '{Path(path).resolve()}'" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, deck, log="run.log", minutes=20, osdi=()):
    """Runs ngspice on deck in folder; any error line or a non-zero exit raises RuntimeError."""
    folder = Path(folder)
    spiceinit(folder, osdi)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, stdout=handle,
                              stderr=subprocess.STDOUT, timeout=minutes * 60)
    text = (folder / log).read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines()
           if line.strip().lower().startswith(ERRORS) or any(word in line.lower() for word in ABORTS)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder} (exit {done.returncode}): {'; '.join(bad[:3])}")
    return text
