"""Reader of ngspice raw files (binary or ASCII, real data), for the RAFTER benches."""
import numpy as np


def read_raw(path):
    """Return {name: array} of the first plot in an ngspice raw file.

    Names are lower case as ngspice writes them (v(xlane.bufp), i(vdd), time).
    Raises ValueError on anything it cannot parse: a figure must never come from a half-read file.
    """
    with open(path, "rb") as f:
        data = f.read()
    names, npoints, nvars, flags = [], None, None, ""
    pos = 0
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags":
            flags = line.split(":", 1)[1].strip().lower()
        elif key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npoints = int(line.split(":", 1)[1])
        elif key == "variables":
            for _ in range(nvars):
                end = data.index(b"\n", pos)
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(parts[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            break
    if nvars is None or npoints is None or len(names) != nvars:
        raise ValueError(f"{path}: raw header not understood")
    if "complex" in flags:
        raise ValueError(f"{path}: complex data is not read here")
    if binary:
        need = npoints * nvars * 8
        arr = np.frombuffer(data[pos:pos + need], dtype="<f8")
        if arr.size != npoints * nvars:
            raise ValueError(f"{path}: raw file is short ({arr.size} of {npoints * nvars} values)")
        arr = arr.reshape(npoints, nvars)
    else:
        toks = data[pos:].decode("latin-1").split()
        vals, i = [], 0
        while i < len(toks):
            i += 1  # point index
            vals.extend(float(t) for t in toks[i:i + nvars])
            i += nvars
        arr = np.array(vals).reshape(npoints, nvars)
    return {n: arr[:, k].copy() for k, n in enumerate(names)}
