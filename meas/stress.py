"""Thin-oxide stress over every 1.8 V device of a run: the largest voltage between any
two terminals (gate, drain, source, body) of any nfet_01v8 or pfet_01v8 (and their lvt
and hvt kinds), over the whole run.

The probe list comes from the netlist that the bench simulated (the deck as run,
run.sp, with the files it includes from its run folder: the blocks, the drawn array's
extraction, the kit's logic cells), flattened here to the kit's device instances, so
no block, inner node or cell is left out (review of the corners landing, CR-1). The
voltages come from the run's binary rawfile of every node (`save all`, `write`).
"""
import pathlib
import re

import numpy as np

from .wave import MeasError

ROOT = pathlib.Path(__file__).resolve().parent.parent
THIN = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
GROUND = {"0", "gnd"}


def _logical_lines(path, seen):
    """Lines of a SPICE file with continuations joined, comments dropped, and relative
    .include files read in place, found as ngspice finds them here: beside the file,
    else from the project's root (signoff's sourcepath). The kit's model files (under
    libs.tech) are leaves: their device subcircuits are the probes."""
    path = pathlib.Path(path)
    if path in seen:
        return []
    seen.add(path)
    try:
        raw = path.read_text(errors="replace").splitlines()
    except OSError as e:
        raise MeasError(f"cannot read the netlist {path}: {e}") from e
    out = []
    in_control = False
    for ln in raw:
        s = ln.strip()
        low = s.lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control or not s or s.startswith("*"):
            continue
        s = re.split(r"\s[$;]", s)[0].strip()
        if s.startswith("+"):
            if not out:
                raise MeasError(f"{path}: a continuation line with nothing before it")
            out[-1] += " " + s[1:].strip()
            continue
        if low.startswith(".include") or low.startswith(".inc "):
            name = s.split(None, 1)[1].strip().strip("'\"")
            inc = pathlib.Path(name)
            if inc.is_absolute():
                if "/libs.tech/" not in name:
                    out.extend(_logical_lines(inc, seen))
            else:
                found = [p / inc for p in (path.parent, ROOT) if (p / inc).exists()]
                if not found:
                    raise MeasError(f"{path}: included file {name} not found")
                out.extend(_logical_lines(found[0], seen))
            continue
        out.append(s)
    return out


def _tokens(line):
    # "w = 1" -> "w=1", so that parameters never read as nodes
    line = re.sub(r"\s*=\s*", "=", line)
    return line.lower().split()


def flatten(run_sp):
    """The thin-oxide devices of a deck as [(instance path, model, (d, g, s, b))], node
    names as ngspice names them (xcore.xsgen.n for an inner node, 0 for ground)."""
    subckts, top = {}, []
    cur = None
    for ln in _logical_lines(run_sp, set()):
        t = _tokens(ln)
        if t[0] == ".subckt":
            if cur is not None:
                raise MeasError(f"nested .subckt {t[1]} in {cur[0]}")
            ports = [p for p in t[2:] if "=" not in p and p != "params:"]
            cur = (t[1], ports, [])
            continue
        if t[0] == ".ends":
            if cur is None:
                raise MeasError(".ends without .subckt")
            subckts[cur[0]] = (cur[1], cur[2])
            cur = None
            continue
        if t[0].startswith("."):
            continue
        (cur[2] if cur is not None else top).append(t)
    if cur is not None:
        raise MeasError(f".subckt {cur[0]} has no .ends")

    devices = []

    def node(name, prefix, ports_map):
        if name in GROUND:
            return "0"
        if name in ports_map:
            return ports_map[name]
        return prefix + name

    def walk(lines, prefix, ports_map, depth):
        if depth > 20:
            raise MeasError("subcircuits nested more than 20 deep")
        for t in lines:
            if not t[0].startswith("x"):
                continue
            args = [a for a in t[1:] if "=" not in a]
            if not args:
                raise MeasError(f"instance {t[0]} names no subcircuit")
            model, nodes = args[-1], [node(n, prefix, ports_map) for n in args[:-1]]
            path = prefix + t[0]
            if THIN.match(model):
                if len(nodes) != 4:
                    raise MeasError(f"{path}: a {model} with {len(nodes)} terminals")
                devices.append((path, model, tuple(nodes)))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(nodes):
                    raise MeasError(f"{path}: {len(nodes)} nodes for {model}'s {len(ports)} ports")
                walk(body, path + ".", dict(zip(ports, nodes)), depth + 1)
            elif not model.startswith("sky130_fd_pr__"):
                raise MeasError(f"{path}: subcircuit {model} is not defined in the netlist")

    walk(top, "", {}, 0)
    if not devices:
        raise MeasError(f"no 1.8 V device in {run_sp}")
    return devices


def read_raw(path):
    """ngspice's binary rawfile of one real transient plot: (names, array [points, vars])."""
    try:
        data = pathlib.Path(path).read_bytes()
    except OSError as e:
        raise MeasError(f"cannot read {path}: {e}") from e
    key = b"Binary:\n"
    at = data.find(key)
    if at < 0:
        raise MeasError(f"{path} is not a binary rawfile")
    head = data[:at].decode("latin-1").splitlines()
    nvars = npts = None
    names, in_vars = [], False
    for ln in head:
        if ln.startswith("Flags:") and "real" not in ln:
            raise MeasError(f"{path}: only real plots are read ({ln.strip()})")
        if ln.startswith("No. Variables:"):
            nvars = int(ln.split(":")[1])
        elif ln.startswith("No. Points:"):
            npts = int(ln.split(":")[1])
        elif ln.startswith("Variables:"):
            in_vars = True
        elif in_vars:
            f = ln.split()
            if len(f) >= 3:
                names.append(f[1].lower())
    if nvars is None or npts is None or len(names) != nvars:
        raise MeasError(f"{path}: unreadable header")
    body = data[at + len(key):]
    if len(body) < 8 * nvars * npts:
        raise MeasError(f"{path}: {len(body)} bytes for {npts} points of {nvars} vectors (truncated?)")
    arr = np.frombuffer(body[:8 * nvars * npts], dtype="<f8").reshape(npts, nvars)
    if not np.all(np.isfinite(arr)):
        raise MeasError(f"{path} holds a value that is not finite")
    return names, arr


def _column(names):
    idx = {}
    for k, n in enumerate(names):
        m = re.fullmatch(r"v\((.*)\)", n)
        idx[m.group(1) if m else n] = k
    return idx


PAIRS = (("g", "d"), ("g", "s"), ("g", "b"), ("d", "s"), ("d", "b"), ("s", "b"))


def worst(run_sp, raw):
    """(largest voltage, where, number of devices): over every terminal pair of every
    thin-oxide device of the deck, over the whole rawfile."""
    devices = flatten(run_sp)
    names, arr = read_raw(raw)
    col = _column(names)
    zero = arr.shape[1]
    arr = np.hstack([arr, np.zeros((arr.shape[0], 1))])

    def c(n):
        if n == "0":
            return zero
        if n not in col:
            raise MeasError(f"node {n} of the netlist is not in the rawfile (save all?)")
        return col[n]

    pairs = {}
    for path, model, nodes in devices:
        term = dict(zip("dgsb", nodes))
        for a, b in PAIRS:
            ka, kb = sorted((c(term[a]), c(term[b])))
            if ka != kb and (ka, kb) not in pairs:
                pairs[(ka, kb)] = f"{path} ({model.split('__')[1]}) {a}-{b}: {term[a]} - {term[b]}"
    keys = list(pairs)
    a = np.array([k[0] for k in keys])
    b = np.array([k[1] for k in keys])
    best = np.zeros(len(keys))
    for s in range(0, arr.shape[0], 2000):
        blk = arr[s:s + 2000]
        best = np.maximum(best, np.max(np.abs(blk[:, a] - blk[:, b]), axis=0))
    j = int(np.argmax(best))
    return float(best[j]), pairs[keys[j]], len(devices)
