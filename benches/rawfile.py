"""Reads a real (not complex) ngspice raw file, binary or ASCII, into {vector name in lower case: array}."""

import numpy as np


class RawError(Exception):
    """The file is missing, cut short or not a raw file of real vectors."""


def read(path):
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from None
    head_end = None
    for marker, kind in ((b"Binary:\n", "binary"), (b"Values:\n", "ascii")):
        at = data.find(marker)
        if at >= 0 and (head_end is None or at < head_end[0]):
            head_end = (at, kind, len(marker))
    if head_end is None:
        raise RawError(f"{path} has no Binary: or Values: section")
    at, kind, size = head_end
    header = data[:at].decode("latin-1").split("\n")
    fields = {}
    names = []
    in_vars = False
    for line in header:
        if in_vars:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_vars = False
        if line.startswith("Variables:"):
            in_vars = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
    try:
        nvars = int(fields["no. variables"])
        npoints = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header gives no number of variables or points") from None
    if "complex" in fields.get("flags", ""):
        raise RawError(f"{path} holds complex data; only real transients are read")
    if len(names) != nvars or nvars < 1:
        raise RawError(f"{path}: {nvars} variables announced, {len(names)} listed")
    body = data[at + size:]
    if kind == "binary":
        need = nvars * npoints * 8
        if len(body) < need:
            raise RawError(f"{path} is cut short: {len(body)} of {need} bytes of data")
        table = np.frombuffer(body[:need], dtype="<f8").reshape(npoints, nvars)
    else:
        words = body.decode("latin-1").split()
        rows = []
        try:
            pos = 0
            for _ in range(npoints):
                pos += 1  # the point's index
                rows.append([float(words[pos + j]) for j in range(nvars)])
                pos += nvars
        except (IndexError, ValueError):
            raise RawError(f"{path}: the ASCII values are cut short or not numbers") from None
        table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path} holds values that are not finite")
    return {name: table[:, j].copy() for j, name in enumerate(names)}
