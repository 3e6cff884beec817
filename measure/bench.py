"""Command-line wrapper of a bench's figures"""

import os
import sys

from measure import raw
from measure.waveform import MeasureError


def parameter(name):
    """A corner parameter that signoff gives a post script."""
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name} is not set")
    return float(value)


def run(filename, figures):
    """Read the bench's raw file from its run folder, print its log and figures; 1 on any failure."""
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), filename)
    print(f"reading {path}", flush=True)
    try:
        vectors = raw.read(path)
        rows, log = figures(vectors, parameter("VPEAK"), parameter("FIN"))
    except (OSError, KeyError, raw.RawError, MeasureError) as error:
        print(f"{filename} figures failed: {error}", file=sys.stderr)
        return 1
    for line in log:
        print(line)
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0
