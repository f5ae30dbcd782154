"""Running the model in Icarus: model/tb_model.sv around rtl/vetiq_enc.sv and
model/vetiq_model.sv, on a frames file, with a table or the ideal modulator."""
import pathlib
import subprocess

import numpy as np

from meas.wave import MeasError

from .decks import thermometer

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "vetiq_enc.sv", ROOT / "model" / "vetiq_model.sv", ROOT / "model" / "tb_model.sv"]


def run(codes, workdir, table=None, name="model"):
    """Run the model on `codes` (signed (I, Q) a frame) in workdir. Returns the log as
    an array of rows (fall, k, si, iw, sq, qw, y) with y complex, in update order."""
    workdir = pathlib.Path(workdir)
    frames = workdir / f"{name}_codes.txt"
    frames.write_text("".join(f"{i} {q}\n" for i, q in codes))
    image = workdir / f"{name}.vvp"
    log = workdir / f"{name}_log.txt"
    cmd = ["iverilog", "-g2012", "-o", str(image)]
    if table is not None:
        cmd.append(f'-DMODEL_TABLE="{pathlib.Path(table).resolve()}"')
    r = subprocess.run(cmd + [str(s) for s in SOURCES], capture_output=True, text=True)
    if r.returncode != 0:
        raise MeasError(f"iverilog failed: {r.stdout}{r.stderr}")
    r = subprocess.run(["vvp", "-n", str(image), f"+codes={frames}", f"+out={log}"],
                       capture_output=True, text=True, cwd=workdir)
    (workdir / f"{name}_vvp.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "FATAL" in r.stdout + r.stderr or "ERROR" in r.stdout + r.stderr:
        raise MeasError(f"the model's run failed: {(r.stdout + r.stderr).strip()[-500:]}")
    return read_log(log)


def read_log(path):
    rows = []
    for n, line in enumerate(pathlib.Path(path).read_text().splitlines()):
        w = line.split()
        if len(w) != 8:
            raise MeasError(f"{path} line {n + 1}: {line!r}")
        rows.append((int(w[0]), int(w[1]), int(w[2]), int(w[3], 16), int(w[4]), int(w[5], 16),
                     complex(float(w[6]), float(w[7]))))
    if not rows:
        raise MeasError(f"{path} is empty: the model never updated")
    return rows


def word_of(code):
    s, bits = thermometer(code)
    return s, sum(b << k for k, b in enumerate(bits))


def frame_rows(rows, codes):
    """The model's updates of each frame of `codes`: finds the CKR fall at which the model
    took the first frame's words, and checks that every later frame's words were taken
    at the following falls (the words the model holds are the ones it was given).
    Returns (list over frames of the 8 updates' y, index in rows of frame 0's first)."""
    by_fall = {}
    for i, r in enumerate(rows):
        by_fall.setdefault(r[0], []).append(i)
    want = [word_of(i) + word_of(q) for i, q in codes]
    for f0 in sorted(by_fall):
        ok = True
        for j, w in enumerate(want):
            idx = by_fall.get(f0 + j)
            if idx is None or len(idx) < 8:
                ok = False
                break
            r = rows[idx[0]]
            if (r[2], r[3], r[4], r[5]) != w:
                ok = False
                break
        if ok:
            ys = [np.array([rows[i][6] for i in by_fall[f0 + j][:8]]) for j in range(len(codes))]
            if any(list(rows[i][1] for i in by_fall[f0 + j][:8]) != list(range(8)) for j in range(len(codes))):
                raise MeasError("the model's updates of a frame are not cycles 0 to 7")
            return ys, by_fall[f0][0]
    raise MeasError("the model never held the codes' words in sequence")
