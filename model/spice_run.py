import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "model" / "inverters.sp"
STARTUP_DECK = ROOT / "model" / "startup.sp"
MISMATCH_DECK = ROOT / "model" / "mismatch.sp"
PROCESSES = ("tt", "ss", "ff")
SECTIONS = PROCESSES + ("tt_mm",)
NGSPICE_SECONDS = 300

# bitcell sizes, um
PULL_DOWN = {"w": 0.64, "l": 0.15}
PULL_UP = {"w": 0.42, "l": 0.15}


class SpiceError(RuntimeError):
    pass


@dataclass
class Variant:
    w_pd1: float = PULL_DOWN["w"]
    l_pd1: float = PULL_DOWN["l"]
    w_pu1: float = PULL_UP["w"]
    l_pu1: float = PULL_UP["l"]
    dvth_pd1: float = 0.0   # V, raises the pull-down threshold
    dvth_pu1: float = 0.0   # V, raises the pull-up threshold magnitude
    tox_pd1: float = 1.0
    tox_pu1: float = 1.0

    def spice(self):
        values = " ".join(f"{name}={value:.9g}" for name, value in vars(self).items())
        return f".param {values}\n"


@dataclass
class Result:
    vgs: np.ndarray
    vds: np.ndarray
    current: dict = field(default_factory=dict)   # nmos, nmos_oxide, pmos, pmos_oxide
    vin: np.ndarray = None
    transfer: dict = field(default_factory=dict)  # inverter1, inverter1_oxide, inverter2


def models_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise SpiceError(f"cannot read {path}")
    return path


def oxide_copy(text, kind):
    """The kit's 1.8 V device of this kind as a subcircuit whose toxe is scaled
    by its parameter tox_scale. At tox_scale = 1 it equals the kit's device."""
    name = f"sky130_fd_pr__{kind}_01v8"
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\s*$", text, re.S | re.M)
    if not match:
        raise SpiceError(f"no subcircuit {name} in the kit's models")
    block = match.group(0)
    scaled, count = re.subn(r"toxe\s*=\s*([0-9.eE+-]+)", r"toxe = {\1*tox_scale}", block)
    if count == 0:
        raise SpiceError(f"no toxe in {name}")
    copy = f"bensup_{kind}_01v8_oxide"
    scaled, heads = re.subn(rf"^\.subckt\s+{name}\s+d g s b\s+mult=1",
                            f".subckt {copy} d g s b mult=1 tox_scale=1", scaled, flags=re.M)
    scaled, ends = re.subn(rf"^\.ends\s+{name}", f".ends {copy}", scaled, flags=re.M)
    if heads != 1 or ends != 1:
        raise SpiceError(f"unexpected subcircuit lines of {name}")
    return scaled


_OXIDE = None


def oxide_spice():
    global _OXIDE
    if _OXIDE is None:
        text = models_file().read_text()
        _OXIDE = oxide_copy(text, "nfet") + "\n" + oxide_copy(text, "pfet") + "\n"
    return _OXIDE


def kit_header(process):
    if process not in SECTIONS:
        raise SpiceError(f"unknown process {process!r}")
    done = subprocess.run(["tclsh", str(ROOT / "tools" / "kit_header.tcl"), process],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SpiceError(f"kit_header failed: {done.stderr.strip()}")
    return done.stdout


def read_table(path, columns):
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"cannot read {path.name}: {error}") from error
    # wrdata writes a scale column before every vector
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SpiceError(f"{path.name} has shape {data.shape}, expected {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name} holds non-finite values")
    return data[:, 1::2], data[:, 0]


def _ngspice_in(work, process, temp, vdd, variant, deck):
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (work / "kit.spice").write_text(kit_header(process))
    (work / "corner.spice").write_text(
        f".include kit.spice\n.temp {temp:g}\n.param vdd={vdd:g}\n")
    (work / "variant.spice").write_text((variant or Variant()).spice())
    (work / "oxide.spice").write_text(oxide_spice())
    shutil.copy(deck, work / deck.name)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    marker = f"{deck.stem} done"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=environment,
                              capture_output=True, text=True, timeout=NGSPICE_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice ran past {NGSPICE_SECONDS} s") from error
    log = done.stdout + done.stderr
    (work / "ngspice.log").write_text(log)
    if done.returncode != 0 or marker not in done.stdout:
        raise SpiceError(f"ngspice failed on {deck.name} at {process}, {temp} C, {vdd} V:\n{log[-2000:]}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.I):
            raise SpiceError(f"ngspice reported: {line.strip()}")
    return log


def ngspice(process, temp, vdd, variant, deck, keep=None):
    """Runs one of the model's decks in a fresh folder and returns its log and
    folder. The caller removes the folder unless keep names one, and a failed
    run removes it here."""
    work = Path(keep) if keep else Path(tempfile.mkdtemp(prefix="bensup_model_"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        log = _ngspice_in(work, process, temp, vdd, variant, deck)
    except Exception:
        if not keep:
            shutil.rmtree(work, ignore_errors=True)
        raise
    return log, work


def run(process, temp, vdd, variant=None, keep=None):
    """Device sweeps and transfer curves of the bitcell's inverters."""
    log, work = ngspice(process, temp, vdd, variant, DECK, keep)
    try:
        sweeps, _ = read_table(work / "sweeps.txt", 6)
        transfer, vin = read_table(work / "transfer.txt", 3)
    finally:
        if not keep:
            shutil.rmtree(work, ignore_errors=True)
    return Result(
        vgs=sweeps[:, 0], vds=sweeps[:, 1],
        current={"nmos": sweeps[:, 2], "nmos_oxide": sweeps[:, 3],
                 "pmos": sweeps[:, 4], "pmos_oxide": sweeps[:, 5]},
        vin=vin,
        transfer={"inverter1": transfer[:, 0], "inverter1_oxide": transfer[:, 1],
                  "inverter2": transfer[:, 2]})


def printed(log, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise SpiceError(f"ngspice printed {name} {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError as error:
        raise SpiceError(f"{name} is not a number: {found[0]!r}") from error


def startup(process, temp, vdd, variant=None, keep=None):
    """Start-up value of one cell after a 1 us ramp: 1 when Q ends high."""
    log, work = ngspice(process, temp, vdd, variant, STARTUP_DECK, keep)
    if not keep:
        shutil.rmtree(work, ignore_errors=True)
    q, qb = printed(log, "q_final"), printed(log, "qb_final")
    if abs(q - qb) < vdd / 2:
        raise SpiceError(f"the cell did not latch: Q {q:g} V, QB {qb:g} V")
    return 1 if q > qb else 0


def mismatch_sigma(temp=27.0):
    """Threshold sigma in mV of 200 pull-downs and 200 pull-ups under the kit's
    mismatch model, as the BSIM4 model reports it at one bias."""
    log, work = ngspice("tt_mm", temp, 1.8, None, MISMATCH_DECK)
    shutil.rmtree(work, ignore_errors=True)
    if printed(log, "devices") != 200:
        raise SpiceError("the mismatch deck did not read 200 devices")
    return printed(log, "sigma_n_mv"), printed(log, "sigma_p_mv")
