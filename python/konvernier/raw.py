"""Read ngspice raw files (binary or ASCII) through spicelib, after checking them whole.

spicelib reads the data; this module first reads the header itself and holds the data
section to the size the header promises, so that a truncated or malformed file fails with
a RawFileError that says what is wrong, never with a short or empty waveform.
"""
import os

import numpy as np
from spicelib import RawRead


class RawFileError(Exception):
    """A raw file that is missing, truncated or malformed."""


def _header(path):
    with open(path, "rb") as f:
        data = f.read()
    fields = {}
    variables = []
    pos = 0
    in_vars = False
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawFileError(f"{path}: header ends before 'Binary:' or 'Values:'")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1].lower()
            break
        if in_vars and line[:1] in ("\t", " "):
            parts = line.split()
            if len(parts) < 3:
                raise RawFileError(f"{path}: malformed variable line {line!r}")
            variables.append(parts[1])
            continue
        in_vars = False
        if ":" not in line:
            raise RawFileError(f"{path}: malformed header line {line!r}")
        key, _, value = line.partition(":")
        key = key.strip().lower()
        fields[key] = value.strip()
        if key == "variables":
            in_vars = True
    try:
        nvars = int(fields["no. variables"])
        npoints = int(fields["no. points"])
    except (KeyError, ValueError) as exc:
        raise RawFileError(f"{path}: header lacks a readable 'No. Variables' or 'No. Points'") from exc
    if len(variables) != nvars:
        raise RawFileError(f"{path}: header lists {len(variables)} variables, says {nvars}")
    return fields, variables, nvars, npoints, kind, data[pos:]


def check(path):
    """Return (variables, points) of a whole raw file; raise RawFileError otherwise."""
    if not os.path.isfile(path):
        raise RawFileError(f"{path}: no such raw file")
    fields, variables, nvars, npoints, kind, body = _header(path)
    if npoints <= 0:
        raise RawFileError(f"{path}: no data points")
    complex_ = "complex" in fields.get("flags", "").lower()
    if kind == "binary":
        width = 16 if complex_ else 8
        need = npoints * nvars * width
        if len(body) < need:
            raise RawFileError(
                f"{path}: truncated: the header promises {npoints} points of {nvars} variables "
                f"({need} bytes), the file holds {len(body)} bytes of data")
    else:
        rows = [ln for ln in body.decode("latin-1").splitlines() if ln.strip()]
        need = npoints * nvars
        if len(rows) < need:
            raise RawFileError(
                f"{path}: truncated: the header promises {need} ASCII values, the file holds {len(rows)}")
    return variables, npoints


def read(path, names=None):
    """Waveforms of a raw file as {name: numpy array}, 'time' included.

    names: the traces wanted (as written in the file, e.g. 'v(t0)'); all when None.
    A missing trace is an error, never an empty array.
    """
    variables, npoints = check(path)
    raw = RawRead(path, verbose=False)
    wanted = variables if names is None else ["time"] + [n for n in names if n != "time"]
    lower = {v.lower(): v for v in variables}
    out = {}
    for name in wanted:
        real = lower.get(name.lower())
        if real is None:
            raise RawFileError(f"{path}: no trace {name!r} (the file has {', '.join(variables)})")
        wave = np.real(np.asarray(raw.get_trace(real).get_wave(0), dtype=complex)).astype(float)
        if len(wave) != npoints:
            raise RawFileError(f"{path}: trace {name!r} has {len(wave)} points, header says {npoints}")
        out[name.lower()] = np.abs(wave) if name.lower() == "time" else wave
    return out
