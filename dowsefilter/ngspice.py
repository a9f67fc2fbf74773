"""One batch run of ngspice on a deck that a bench writes."""

import math
import os
import struct
import subprocess


class SpiceError(RuntimeError):
    pass


def run(directory, name, lines):
    """Writes NAME.sp in directory, runs it and returns the log's text.

    ngspice can exit with status 0 after an error line, so both count.
    """
    path = os.path.join(directory, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    log = os.path.join(directory, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or any(line.lower().startswith("error") for line in text.splitlines()):
        raise SpiceError(f"ngspice failed in {name}, see {log}")
    return text


def read_raw(path):
    """Names and values of the last point of an ngspice binary raw file."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from None
    head, marker, body = data.partition(b"Binary:\n")
    lines = head.decode("latin-1").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
    except (StopIteration, ValueError, IndexError):
        raise SpiceError(f"{path} is not an ngspice binary raw file") from None
    if not marker or len(names) != count or count == 0 or points == 0 or len(body) < 8 * count * points:
        raise SpiceError(f"{path} is cut short or holds no point")
    last = struct.unpack_from(f"<{count}d", body, 8 * count * (points - 1))
    return dict(zip(names, last))


def nodesets(state, skip=()):
    """A .nodeset line on every node voltage of an operating point but those in skip;
    device-internal nodes (with a '#') are left to the devices."""
    lines = []
    for name, value in state.items():
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name or name[2:-1] in skip:
            continue
        if not math.isfinite(value):
            raise SpiceError(f"the operating point holds {name} = {value}")
        lines.append(f".nodeset {name}={value:.6g}")
    if not lines:
        raise SpiceError("the operating point holds no node voltage")
    return lines


def without_mismatch(header, path):
    """Writes a copy of a corner's header with the kit's mismatch libraries swapped for
    the plain ones of the same corner, and returns its path."""
    try:
        with open(header) as handle:
            text = handle.read()
    except OSError as error:
        raise SpiceError(f"cannot read {header}: {error}") from None
    with open(path, "w") as handle:
        handle.write(text.replace("_mismatch\n", "\n"))
    return path
