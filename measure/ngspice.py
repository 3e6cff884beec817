"""ngspice runs of a command bench"""

import os
import re
import subprocess

from measure.waveform import MeasureError

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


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


def simulate(name, deck, folder, names):
    """Run one deck in its own folder and read the named figures from its log."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log_path = os.path.join(folder, f"{name}.log")
    print(f"running {name} in {folder}", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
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
