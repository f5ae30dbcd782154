#!/usr/bin/env python3
"""Command bench of the whole-circuit benches whose logic acts during the run (top,
scoring): the logic's RTL in Icarus first, its launched words into the deck as PWL
sources, then the analog run in ngspice, then the figures (meas/post.py).

Why the logic is not co-simulated in the deck: any event-driven XSPICE instance there
(d_cosim and its bridges; even one analog-to-digital bridge on a 0 V source) made
ngspice take about 1.5 time points a 10 ps step with a fifth of them rejected, where
the same circuit without one runs at the step cap (VETIQ design notes, the top bench's
run time). The encoder acts on nothing analog but CKR, whose edges the logic's run
takes from the circuit itself:

  top      1. bench/top_clock.sp: the same circuit until CKR first rises after EN;
           2. Icarus: bench/top_words.sv (baseband source and encoder RTL, launch
              delay of the routed logic at the slow corner), CKR rising at that time
              and one frame apart after it;
           3. bench/top.sp with the words as PWL sources (top_words.spice);
           4. meas/post.py top, which also checks every word change of
              top_words.spice against the top run's own CKR (0.3 ns to 3 carrier
              cycles after a rise).
  scoring  no circuit to clock it: its CKR is the deck's ideal source (first rise at
           3 ns), so steps 2 to 4 only, with 0-to-1 V words (bench/scoring.sp).

Run by signoff as a command bench (signoff/vetiq.toml): it includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in each deck, works in $SIGNOFF_DIR, and exits non-zero, printing no
figure, when any step fails. Usage: python3 scripts/top_bench.py top|scoring
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import ngspice, post  # noqa: E402
from meas.wave import MeasError, read_wrdata  # noqa: E402

# bit order of one line of bench/top_words.sv's output after the time: si sq iw[13:0] qw[13:0]
NODES = ["a_si", "a_sq"] + [f"a_iw{k}" for k in range(13, -1, -1)] + [f"a_qw{k}" for k in range(13, -1, -1)]
BENCHES = {
    # deck, end of the logic's run (ps), word level, word edge (s), CKR's first rise
    "top": dict(deck="bench/top.sp", end_ps=296000, high="{vdd}", edge=60e-12, ckr0=None),
    "scoring": dict(deck="bench/scoring.sp", end_ps=294000, high="1", edge=20e-12, ckr0=3000.0),
}


class BenchError(Exception):
    pass


def need(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set (run under signoff)")
    return v


def write_spiceinit(d):
    """The same start-up as signoff gives its plain decks: one thread, the kit's
    HSPICE-style expressions, includes found from the project's root."""
    (d / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def make_deck(d, body, name):
    """The bench's deck with signoff's header (models, corner, options) and netlist
    (the blocks, the drawn array as its extraction) after its title line."""
    lines = (ROOT / body).read_text().splitlines()
    out = [lines[0], f".include {need('SIGNOFF_HEADER')}", f".include {need('SIGNOFF_NETLIST')}"] + lines[1:]
    path = d / f"{name}.sp"
    path.write_text("\n".join(out) + "\n")
    return path


def first_ckr_rise(d):
    t, v = read_wrdata(d / "top_clock.txt", ["ckr"])
    r = post.rising(t, v["ckr"], post.vdd() / 2)
    r = r[r > 2.1e-9]
    if len(r) == 0:
        raise BenchError("CKR did not rise in the first run: the divider did not start")
    return r[0] * 1e12


def icarus(d, ckr0_ps, end_ps):
    """The logic's run; returns [(time in s, {node: 0/1})] at each change of the words."""
    img = d / "top_words.vvp"
    src = ["bench/top_words.sv", "bench/top_source.sv", "bench/enc_launch.sv", "rtl/vetiq_enc.sv"]
    r = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "build/rtl"), "-o", str(img)]
                       + [str(ROOT / s) for s in src], capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError("iverilog failed: " + r.stderr.strip()[:500])
    r = subprocess.run(["vvp", "-n", str(img), f"+ckr0_ps={ckr0_ps:.3f}", f"+end_ps={end_ps}"],
                       capture_output=True, text=True, cwd=d)
    (d / "top_words.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "END" not in r.stdout:
        raise BenchError("the logic's Icarus run did not finish: " + (r.stdout + r.stderr).strip()[-500:])
    changes = []
    for line in r.stdout.splitlines():
        if not line.startswith("W "):
            continue
        f = line.split()
        if len(f) != 6 or len(f[4]) != 14 or len(f[5]) != 14:
            raise BenchError(f"unparsed line of the logic's run: {line!r}")
        bits = f[2] + f[3] + f[4] + f[5]
        if re.search(r"[^01x]", bits):
            raise BenchError(f"a launched word is Z after time zero: {line!r}")
        # X only before the logic's reset has acted (its first line); the analog side
        # sees the kit buffers' inputs low there
        if "x" in bits and changes:
            raise BenchError(f"a launched word is unknown after reset: {line!r}")
        changes.append((float(f[1]) * 1e-12, {n: int(b == "1") for n, b in zip(NODES, bits)}))
    if len(changes) < 2:
        raise BenchError("the logic launched no word")
    return changes


def write_words(d, changes, high, edge):
    """One PWL source a word bit: low from time zero, each change a ramp of `edge`
    starting at the launch time."""
    lines = ["* Generated by scripts/top_bench.py from the logic's Icarus run (bench/top_words.sv):",
             "* the launched words, one PWL source a bit, each change a ramp starting at its launch."]
    for n in NODES:
        pts, level = ["0 0"], 0
        for t, bits in changes:
            if bits[n] != level:
                hi0, hi1 = (high if level else "0"), (high if bits[n] else "0")
                pts += [f"{t:.6e} {hi0}", f"{t + edge:.6e} {hi1}"]
                level = bits[n]
        lines.append(f"V{n.upper()} {n} 0 PWL({' '.join(pts)})")
    (d / "top_words.spice").write_text("\n".join(lines) + "\n")


def run(bench):
    cfg = BENCHES[bench]
    d = pathlib.Path(need("SIGNOFF_DIR"))
    write_spiceinit(d)
    ckr0 = cfg["ckr0"]
    if ckr0 is None:
        ngspice.run(make_deck(d, "bench/top_clock.sp", "top_clock"), d)
        ckr0 = first_ckr_rise(d)
    print(f"ckr_first_rise_ns = {ckr0 / 1000:.4f}")
    changes = icarus(d, ckr0, cfg["end_ps"])
    write_words(d, changes, cfg["high"], cfg["edge"])
    ngspice.run(make_deck(d, cfg["deck"], "run"), d)
    getattr(post, bench)()


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        run(argv[0])
    except (BenchError, MeasError) as e:
        print(f"bench failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
