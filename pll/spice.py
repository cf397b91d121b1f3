"""ngspice runs"""

import fcntl
import hashlib
import os
import pickle
import re
import subprocess
import tempfile
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
OSDI = KIT / "libs.tech/ngspice/osdi"
STDCELL_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CELLS = ["colpitts_core", "coarse_bank", "fine_bank", "cml_div2", "tspc_div16",
         "strongarm", "bias_gen", "clk_mux", "cml2cmos"]
LEVELS = ROOT / "design"
COIL = ROOT / "models/coil.lib"
SHARED = ROOT / "build" / "shared"

CORNERS = {
    "tt": dict(mos="tt", rcap="typ", dio="tt", vdd=1.2, temp=27),
    "ss": dict(mos="ss", rcap="wcs", dio="ss", vdd=1.14, temp=125),
    "ff": dict(mos="ff", rcap="bcs", dio="ff", vdd=1.26, temp=-40),
}

# Crossings of the specification's ranges, which the crossing bench runs by name: fast and hot
# at low supply, slow devices against fast passives, and slow and cold
CROSSINGS = {
    "fast_hot": dict(mos="ff", rcap="bcs", dio="ff", vdd=1.14, temp=125),
    "slow_passive": dict(mos="ss", rcap="bcs", dio="ss", vdd=1.14, temp=125),
    "slow_cold": dict(mos="ss", rcap="wcs", dio="ss", vdd=1.14, temp=-40),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def conditions(name):
    """Models, supply and temperature of a corner or a crossing."""
    found = CORNERS.get(name) or CROSSINGS.get(name)
    if found is None:
        raise SimulationError(f"no corner or crossing named {name!r}")
    return found


def corner_vdd():
    return float(os.environ.get("SIGNOFF_VDD", conditions(corner_name())["vdd"]))


def corner_temp():
    return float(os.environ.get("SIGNOFF_TEMP", conditions(corner_name())["temp"]))


def header(workdir):
    """Model header: signoff's own, or the same lines written for a corner."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given)
    name = corner_name()
    corner = conditions(name)
    lines = [f"* {name}",
             f".lib {MODELS}/cornerMOSlv.lib mos_{corner['mos']}",
             f".lib {MODELS}/cornerMOShv.lib mos_{corner['mos']}",
             f".lib {MODELS}/cornerRES.lib res_{corner['rcap']}",
             f".lib {MODELS}/cornerCAP.lib cap_{corner['rcap']}",
             f".lib {MODELS}/cornerHBT.lib hbt_{corner['rcap']}",
             f".lib {MODELS}/cornerDIO.lib dio_{corner['dio']}",
             f".include {MODELS}/sg13g2_bondpad.lib",
             f".include {COIL}",
             ".option seed=1",
             f".temp {corner_temp()}",
             f".param vdd={corner_vdd()}", ""]
    path = Path(workdir) / "header.spice"
    write_whole(path, "\n".join(lines))
    return path


def cell_netlist(cell):
    """A leaf cell's netlist: xschem's, where the cell is drawn, else its SPICE file."""
    if (ROOT / "cells" / f"{cell}.sch").exists():
        path = ROOT / "build" / "cells" / f"{cell}.spice"
        if not path.exists():
            raise SimulationError(f"{path}: missing, run 'make netlists'")
        return path
    path = ROOT / "cells" / f"{cell}.spice"
    if not path.exists():
        raise SimulationError(f"{cell}: neither cells/{cell}.sch nor cells/{cell}.spice exists")
    return path


def netlist(workdir):
    """Leaf cells: signoff's netlist, or every cell's own joined."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    path = Path(workdir) / "cells.spice"
    write_whole(path, "\n".join(cell_netlist(cell).read_text() for cell in CELLS))
    return path


def preamble(workdir, levels=(), stdcells=True):
    """Include lines for a deck: header, leaf cells, kit cells, levels above."""
    workdir = Path(workdir)
    head = header(workdir)
    lines = [f".include {head}"]
    if COIL.name not in head.read_text():
        lines.append(f".include {COIL}")
    lines.append(f".include {netlist(workdir)}")
    if stdcells:
        lines.append(f".include {STDCELL_SPICE}")
    for level in levels:
        lines.append(f".include {LEVELS / (level + '.spice')}")
    return "\n".join(lines) + "\n"


def write_whole(path, content):
    """Write a file that runs side by side in one folder share: swapped in whole, never read half.

    content is text, or bytes for a binary file.
    """
    path = Path(path)
    binary = isinstance(content, bytes)
    if path.is_file() and (path.read_bytes() if binary else path.read_text()) == content:
        return
    with tempfile.NamedTemporaryFile("wb" if binary else "w", dir=path.parent, prefix=path.name + ".",
                                     delete=False) as part:
        part.write(content)
    os.replace(part.name, path)


def write_spiceinit(workdir):
    text = ["set num_threads=1", "set ngbehavior=hsa"]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        text.append(f"osdi {OSDI / (name + '.osdi')}")
    write_whole(Path(workdir) / ".spiceinit", "\n".join(text) + "\n")


def _own_cpu(process, timeout):
    """Wait for a process and return its exit code and its own CPU seconds.

    os.wait4 reads the rusage of that child alone, where the children's total of os.times
    also counts every other run that a bench's threads have finished meanwhile.
    """
    waited = 0.0
    while True:
        pid, status, usage = os.wait4(process.pid, 0 if timeout is None else os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if timeout is not None and waited > timeout:
            process.kill()
            process.wait()
            raise subprocess.TimeoutExpired(process.args, timeout)
        time.sleep(0.2)
        waited += 0.2


def run(deck, workdir, name="bench", timeout=None, stops=0, usage=None):
    """Run one deck in batch mode and return its log; fail on any error.

    stops is the number of stop conditions that the deck's control block sets and resumes
    from. Each prints an interruption, which is an error only when the count differs.
    A dict given as usage receives the run's own CPU seconds under "cpu".
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = workdir / f"{name}.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=workdir,
                                   stdout=log, stderr=subprocess.STDOUT)
        returncode, cpu = _own_cpu(process, timeout)
    if usage is not None:
        usage["cpu"] = cpu
    text = log_path.read_text(errors="replace")

    # Skip the echoed title line, which can hold a word such as "error"
    title = deck.splitlines()[0].strip() if deck.strip() else ""
    echoes = {title, f"Circuit: {title}"}
    met = len(re.findall(r"condition met: stop", text))
    allowed = echoes | ({"tran simulation interrupted", "simulation interrupted"} if met == stops else set())
    bad = [line for line in text.splitlines()
           if line.strip() not in allowed
           and re.search(r"\berror\b|simulation interrupted|timestep too small|"
                         r"no simulations run|could not find|unknown (?:sub|param|model)|"
                         r"is not a valid|mismatched xspice|unable to (?:find|open)",
                         line, re.IGNORECASE)]
    if met != stops:
        bad.insert(0, f"{met} stop conditions met, {stops} set")
    if returncode != 0 or bad:
        raise SimulationError(f"{deck_path}: ngspice failed (exit {returncode}): "
                              + "; ".join(bad[:5]))
    return text


def run_cosim(deck, workdir, image, name="bench"):
    """Run a deck whose d_cosim logic loads image from workdir; fail when it cannot load.

    ngspice can hang on a missing or unreadable image, so vvp loads it alone first. Without a
    clock a d_cosim wrapper ends at time zero.
    """
    workdir = Path(workdir)
    image = workdir / image
    if not image.exists():
        raise SimulationError(f"{image}: logic image missing")
    check = subprocess.run(["vvp", "-n", str(image)], cwd=workdir, capture_output=True, text=True)
    if check.returncode != 0:
        raise SimulationError(f"{image}: vvp cannot load it: {check.stderr.strip()}")
    log = run(deck, workdir, name)
    for marker in ("mismatched XSPICE/co-simulator", "Unable to find", "Unable to open"):
        if marker in log:
            raise SimulationError(f"d_cosim did not load the logic: {marker}")
    return log


def printed(text):
    """'name = number' lines of a log, last value of each name."""
    values = {}
    for match in re.finditer(rf"^[ \t]*([A-Za-z_][\w.]*)[ \t]*=[ \t]*({NUMBER})[ \t\r]*$", text, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def read_wrdata(path, columns):
    """Read an ngspice wrdata file as (time, [signals]) for the given signal count."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"{path}: no waveform written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


# Runs shared between benches

def _file_text(path):
    """A SPICE file's lines without its comment lines, which name the bench that wrote it."""
    lines = Path(path).read_text(errors="replace").splitlines()
    return "\n".join(line for line in lines if not line.lstrip().startswith("*"))


def content_key(*parts):
    """Digest of strings and of files' contents; a Path counts by its content, not its name."""
    digest = hashlib.sha256()
    for part in parts:
        if isinstance(part, Path):
            if not part.is_file():
                raise SimulationError(f"{part}: missing, so no run can be keyed on it")
            digest.update(b"file\0" + _file_text(part).encode())
        else:
            digest.update(b"text\0" + str(part).encode())
        digest.update(b"\0")
    return digest.hexdigest()


def deck_key(deck, *parts):
    """Key of a deck whose include lines name files in a bench's own folder.

    Each .include or .lib path is replaced by its file's content, so the same deck written
    by two benches, each with its own copy of the header and the cells, has one key.
    """
    files = []

    def swap(match):
        path = Path(match.group(2).strip('"'))
        files.append(path)
        return f"{match.group(1)} <file {len(files)}>"

    text = re.sub(r"^(\.(?:include|lib))\s+(\S+)", swap, deck, flags=re.MULTILINE | re.IGNORECASE)
    return content_key(text, *files, *parts)


def shared(kind, key, compute, log=None):
    """compute() once for a key among the benches that run at once, and the same result for all.

    The first bench to ask computes under a file lock in build/shared; one that asks meanwhile
    waits for it and reads its result. A failed compute writes nothing, so the next asks anew.
    Returns the result and whether it was read.
    """
    folder = SHARED / kind
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{key}.pickle"
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            if log:
                log(f"{kind}: result {key[:12]} read from {path}, made by an earlier run of the same inputs")
            return pickle.loads(path.read_bytes()), True
        result = compute()
        write_whole(path, pickle.dumps(result))
        return result, False
