import os
import re
import select
import shutil
import signal
import subprocess
import tempfile
import time
from pathlib import Path

KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "libs.tech/ngspice/.spiceinit"

MEASURE = re.compile(r"^RESULT\s+(\S+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^(Error|.*\berror\b:)|timestep too small|simulation\(s\) aborted", re.MULTILINE | re.IGNORECASE)
# a failed measure leaves its RESULT line without a value, which the caller reports by name
MEASURE_FAILED = re.compile(r"^Error: (measure\b|&\w+: no such variable)", re.IGNORECASE)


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


def prepare(deck):
    """A fresh folder with the kit's .spiceinit set to one thread, and the deck."""
    init = pdk_root() / KIT / SPICEINIT
    if not init.is_file():
        raise SpiceError(f"{init}: the kit's .spiceinit is missing")
    folder = Path(tempfile.mkdtemp(prefix="ibdual-spice-"))
    try:
        shutil.copy(init, folder / ".spiceinit")
        with open(folder / ".spiceinit", "a") as handle:
            handle.write("\nset num_threads=1\n")
        (folder / "deck.sp").write_text(deck)
    except OSError:
        shutil.rmtree(folder, ignore_errors=True)
        raise
    return folder, dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")


def results(log):
    found = {}
    for line in log.splitlines():
        match = MEASURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"ngspice printed {line.strip()!r}, not a number") from None
    return found


def run(deck, keep=None):
    """Runs one ngspice deck on one thread and returns its RESULT lines as a dict of floats."""
    folder, environment = prepare(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=600)
        log = done.stdout + done.stderr
        if keep:
            Path(keep).write_text(deck + "\n* log\n" + log)
        if done.returncode != 0:
            raise SpiceError(f"ngspice failed ({done.returncode}): {tail(log)}")
        if re.search(r"^(Error|.*\berror\b:)", log, re.MULTILINE | re.IGNORECASE):
            raise SpiceError(f"ngspice reported an error: {tail(log)}")
        return results(log)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


class Session:
    """One interactive ngspice on one thread, which keeps a circuit loaded
    between transients.

    The circuit is read and expanded once, and each call of run() sends
    commands (alter, tran, meas) and reads the RESULT lines that they print.
    Used as a context manager, so that the process and its folder go."""

    def __init__(self, deck, timeout=600):
        self.timeout = timeout
        self.count = 0
        self.process = None
        self.folder, environment = prepare(deck)
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, start_new_session=True)
            self.run(["set noaskquit"])
        except BaseException:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def run(self, commands):
        self.count += 1
        mark = f"IBDUAL_DONE_{self.count}"
        try:
            self.process.stdin.write(("\n".join([*commands, f"echo {mark}"]) + "\n").encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError("ngspice stopped before its commands were sent") from None
        log = self.read(mark)
        for line in log.splitlines():
            if ERROR.search(line) and not MEASURE_FAILED.match(line.strip()):
                raise SpiceError(f"ngspice reported an error: {tail(log)}")
        return results(log)

    def read(self, mark):
        ending = re.compile(rf"^{mark}\r?$", re.MULTILINE)
        deadline = time.monotonic() + self.timeout
        output, handle = b"", self.process.stdout.fileno()
        while True:
            text = output.decode(errors="replace")
            found = ending.search(text)
            if found:
                return text[:found.start()]
            remaining = deadline - time.monotonic()
            if remaining <= 0:
                raise SpiceError(f"ngspice gave no answer in {self.timeout} s: {tail(text)}")
            ready, _, _ = select.select([handle], [], [], remaining)
            if ready:
                chunk = os.read(handle, 65536)
                if not chunk:
                    raise SpiceError(f"ngspice stopped ({self.process.wait()}): {tail(text)}")
                output += chunk

    def close(self):
        if self.process and self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                os.killpg(self.process.pid, signal.SIGKILL)
                self.process.wait()
        shutil.rmtree(self.folder, ignore_errors=True)


def tail(log, lines=12):
    return "\n".join(log.strip().splitlines()[-lines:])
