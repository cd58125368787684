# ============================================================================
# runlog.py  Points and times of a make models run
# ============================================================================

import re
from pathlib import Path

DONE = re.compile(r"^\s*done\s+(\S+)\s+(.+?):\s+(\d+) points in \d+ s\s*$")

# Lines of /usr/bin/time -v
WALL   = re.compile(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\):\s*(?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\s*$")
USER   = re.compile(r"User time \(seconds\):\s*([0-9.]+)\s*$")
SYSTEM = re.compile(r"System time \(seconds\):\s*([0-9.]+)\s*$")
MEMORY = re.compile(r"Maximum resident set size \(kbytes\):\s*(\d+)\s*$")
STATUS = re.compile(r"Exit status:\s*(\d+)\s*$")


class RunLogError(Exception):
    pass


def points_per_cell(path):
    """Transient points simulated per cell, from the done lines of the characteriser's log; leakage apart."""
    path = Path(path)
    if not path.is_file():
        raise RunLogError(f"{path} is missing")
    points = {}
    for line in path.read_text().splitlines():
        match = DONE.match(line)
        if match and match.group(2) != "leakage":
            points[match.group(1)] = points.get(match.group(1), 0) + int(match.group(3))
    if not points:
        raise RunLogError(f"{path} holds no done line of a session")
    return points


def run_times(path):
    """Wall and CPU seconds and peak memory in MB of a /usr/bin/time -v record of a run that passed."""
    path = Path(path)
    if not path.is_file():
        raise RunLogError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        for name, pattern in (("wall", WALL), ("user", USER), ("system", SYSTEM), ("memory", MEMORY),
                              ("status", STATUS)):
            match = pattern.search(line)
            if match:
                found[name] = match
    absent = [name for name in ("wall", "user", "system", "memory", "status") if name not in found]
    if absent:
        raise RunLogError(f"{path} has no {', '.join(absent)} line of /usr/bin/time -v")
    if int(found["status"].group(1)) != 0:
        raise RunLogError(f"{path} records exit status {found['status'].group(1)}")
    hours, minutes, seconds = found["wall"].groups()
    wall = 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
    cpu = float(found["user"].group(1)) + float(found["system"].group(1))
    return {"wall": wall, "cpu": cpu, "memory": int(found["memory"].group(1)) / 1024.0}
