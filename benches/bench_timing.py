import csv
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

USAGE = "usage: python3 benches/bench_timing.py RUN_FOLDER SPICE_FOLDER LABEL >> runs/bench.csv"
ANALYSIS = re.compile(r"Total analysis time \(seconds\) = (\S+)")
CONTROL = re.compile(r"^\.control$.*?^\.endc$", re.MULTILINE | re.DOTALL)
FIELDS = ["label", "load_s", "powerup_s", "peak_mb", "command"]

# The load is timed on the same deck with its control section replaced by one
# transient point, which parses the netlist and sets up every device.
LOAD_ONLY = ".control\ntran 1f 1f 0 1f uic\n.endc"


class TimingError(Exception):
    pass


# Analysis time of the last pass of a log that prints the cumulative analysis
# time after each pass: the last value less the one before it, or the only one.
def last_pass_seconds(text):
    values = []
    for line in text.splitlines():
        if match := ANALYSIS.search(line):
            try:
                values.append(float(match[1]))
            except ValueError:
                raise TimingError(f"analysis time is not a number: {line.strip()!r}")
    if not values:
        raise TimingError("the log prints no analysis time")
    if any(later < earlier for earlier, later in zip(values, values[1:])):
        raise TimingError(f"analysis times do not add up: {values}")
    return values[-1] - (values[-2] if len(values) > 1 else 0.0)


def load_deck(text):
    if len(CONTROL.findall(text)) != 1:
        raise TimingError("the deck has no single .control section")
    return CONTROL.sub(LOAD_ONLY, text)


# Runs ngspice in folder on deck; returns the wall time, the largest resident
# size in MB and the log. A run that fails or prints an error fails here.
def run(folder, deck):
    start = time.monotonic()
    with open(folder / f"{deck}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - start
    text = (folder / f"{deck}.log").read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or "fatal" in text.lower():
        raise TimingError(f"ngspice failed on {deck}: {text.strip().splitlines()[-1:] or 'no output'}")
    return wall, usage.ru_maxrss / 1024, text


def measure(run_folder, spice_folder, label):
    run_folder, spice_folder = Path(run_folder), Path(spice_folder)
    for path in (run_folder / "run.sp", run_folder / "cells.spice", spice_folder / ".spiceinit"):
        if not path.is_file():
            raise TimingError(f"no file {path}")
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        shutil.copy(run_folder / "cells.spice", scratch)
        shutil.copy(spice_folder / ".spiceinit", scratch)
        deck = (run_folder / "run.sp").read_text()
        (scratch / "load.sp").write_text(load_deck(deck))
        (scratch / "run.sp").write_text(deck)
        load_s, _, _ = run(scratch, "load.sp")
        _, peak_mb, text = run(scratch, "run.sp")
    return {"label": label, "load_s": f"{load_s:.1f}", "powerup_s": f"{last_pass_seconds(text):.1f}",
            "peak_mb": f"{peak_mb:.0f}", "command": shlex.join(["python3", "benches/bench_timing.py", str(run_folder), str(spice_folder), label])}


def main(argv):
    if len(argv) != 4:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        row = measure(argv[1], argv[2], argv[3])
    except TimingError as error:
        print(f"bench_timing: {error}", file=sys.stderr)
        return 1
    csv.DictWriter(sys.stdout, FIELDS, lineterminator="\n").writerow(row)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
