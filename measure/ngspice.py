"""ngspice runs of a command bench"""

import os
import re
import subprocess
import threading

from measure.waveform import MeasureError

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set numdgt=10
set ngbehavior=hsa
"""
# ngspice's progress lines go to stderr while its echoes wait in stdout's buffer,
# so they are kept out of every log whose figures are read.
QUIET = "set norefvalue\n"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
REFERENCE = re.compile(rb"Reference value\s*:\s*(\S+)")
POLL_S = 2.0


def assemble(deck_path, header, netlist, cells, root, replace=()):
    """The deck with the corner's header and netlist in place of its own copies of the listed cells."""
    with open(deck_path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise MeasureError(f"{deck_path} is empty")
    for old, new in replace:
        matches = [index for index, line in enumerate(lines) if line.strip() == old]
        if len(matches) != 1:
            raise MeasureError(f"{deck_path}: expected one line '{old}', found {len(matches)}")
        lines[matches[0]] = new

    deck_folder = os.path.dirname(os.path.abspath(deck_path))
    body = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = os.path.expandvars(words[1]).replace("$ROOT", root)
            name = os.path.splitext(os.path.basename(target))[0]
            if name in cells:
                continue
            line = f".include {os.path.normpath(os.path.join(deck_folder, target))}"
        body.append(line.replace("$ROOT", root))
    return "\n".join(body) + "\n"


def figures(log, names):
    """The value of each of names from its one "name = number" line in a log."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise MeasureError(f"{name} printed twice")
        try:
            found[name] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"garbled figure line: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no figure printed for {', '.join(missing)}")
    return found


def last_reference(log_path):
    """The last simulated time that ngspice reported in its log, or None."""
    with open(log_path, "rb") as handle:
        handle.seek(max(0, os.path.getsize(log_path) - 4096))
        found = REFERENCE.findall(handle.read())
    for value in reversed(found):
        try:
            return float(value)
        except ValueError:
            continue
    return None


def stat_fields(pid):
    """The fields of /proc/PID/stat after the command name, from the state on; OSError if it is gone."""
    with open(f"/proc/{pid}/stat") as handle:
        return handle.read().rsplit(")", 1)[1].split()


def process_cpu(pid):
    """CPU seconds of a running process, from /proc, or 0 where it cannot be read."""
    try:
        fields = stat_fields(pid)
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError):
        return 0.0


def follow(process, log_path, progress, finished):
    """Print a progress line each time the run passes another interval of simulated time."""
    report, interval = progress
    shown = 0
    while not finished.wait(POLL_S):
        simulated = last_reference(log_path)
        if simulated is None or int(simulated / interval) <= shown:
            continue
        shown = int(simulated / interval)
        print(report(simulated, process_cpu(process.pid)), flush=True)


def simulate(name, deck, folder, names, progress=None):
    """Run one deck in its own folder and read the named figures from its log.

    progress, a (report, interval) pair, prints report(simulated time, CPU seconds) each time
    the run passes another interval of simulated time."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT if progress else SPICEINIT + QUIET)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log_path = os.path.join(folder, f"{name}.log")
    print(f"running {name} in {folder}", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        finished = threading.Event()
        watcher = None
        if progress:
            watcher = threading.Thread(target=follow, args=(process, log_path, progress, finished), daemon=True)
            watcher.start()
        _, status, usage = os.wait4(process.pid, 0)
        finished.set()
        if watcher:
            watcher.join()
    process.returncode = os.waitstatus_to_exitcode(status)
    print(f"{name} took {usage.ru_utime + usage.ru_stime:.0f} s CPU", flush=True)
    with open(log_path) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if process.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {process.returncode}"
        raise MeasureError(f"{name} failed ({detail}), log in {log_path}")
    try:
        return figures(text, names)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}, log in {log_path}") from None
