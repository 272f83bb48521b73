import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "libs.tech/ngspice/.spiceinit"

MEASURE = re.compile(r"^RESULT\s+(\S+)\s*=\s*(\S+)\s*$")


class SpiceError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    if not (Path(root) / KIT).is_dir():
        raise SpiceError(f"{Path(root) / KIT}: the kit is not installed")
    return Path(root)


def model_lines(process):
    models = pdk_root() / KIT / MODELS
    if not models.is_file():
        raise SpiceError(f"{models}: the kit's MOS corner models are missing")
    return [f".lib {models} mos_{process}"]


def read_subckt(path, name):
    """Port list of subcircuit name in path; refuses a missing or garbled netlist."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: the extracted netlist is missing")
    text = path.read_text(errors="replace")
    header = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not header:
        raise SpiceError(f"{path}: no .subckt {name}")
    if not re.search(r"^\.ends\b", text[header.end():], re.IGNORECASE | re.MULTILINE):
        raise SpiceError(f"{path}: .subckt {name} has no .ends")
    devices = re.findall(r"^[xXmM]\S*\s.*sg13_lv_[np]mos", text[header.end():], re.MULTILINE)
    if not devices:
        raise SpiceError(f"{path}: .subckt {name} holds no transistor")
    return header.group(1).split()


def run(deck, keep=None):
    """Runs one ngspice deck on one thread and returns its RESULT lines as a dict of floats."""
    init = pdk_root() / KIT / SPICEINIT
    if not init.is_file():
        raise SpiceError(f"{init}: the kit's .spiceinit is missing")
    folder = Path(tempfile.mkdtemp(prefix="ibdual-spice-"))
    try:
        shutil.copy(init, folder / ".spiceinit")
        with open(folder / ".spiceinit", "a") as handle:
            handle.write("\nset num_threads=1\n")
        (folder / "deck.sp").write_text(deck)
        environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=600)
        log = done.stdout + done.stderr
        if keep:
            Path(keep).write_text(deck + "\n* log\n" + log)
        if done.returncode != 0:
            raise SpiceError(f"ngspice failed ({done.returncode}): {tail(log)}")
        if re.search(r"^(Error|.*\berror\b:)", log, re.MULTILINE | re.IGNORECASE):
            raise SpiceError(f"ngspice reported an error: {tail(log)}")
        results = {}
        for line in log.splitlines():
            found = MEASURE.match(line.strip())
            if found:
                try:
                    results[found.group(1)] = float(found.group(2))
                except ValueError:
                    raise SpiceError(f"ngspice printed {line.strip()!r}, not a number") from None
        return results
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def tail(log, lines=12):
    return "\n".join(log.strip().splitlines()[-lines:])
