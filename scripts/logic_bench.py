"""VETIQ logic bench (command bench `logic`, no corners; `make logic` outside signoff).

Compiles and runs two Icarus benches (iverilog -g2012, vvp) on rtl/vetiq_enc.sv:
  bench/logic_tb.sv     self-checking bench of the encoder around the model
                        (model/vetiq_model.sv, ideal modulator): words, signs, latency,
                        reset release, EN falling in mid-run, the model's output phasor
  bench/logic_reset.sv  reset test: output bits X or Z after reset
and prints their figures, name = number:
  checks, failures (row logic_bench), word_checks, model_checks, latency_checks,
  model_updates, reset_checks, reset_unknowns (row logic_reset), cpu_s.
Each failure the benches report is printed first (FAIL and UNKNOWN lines).

A bench that does not compile, stops before its last line, prints a figure twice or not
at all, or checked nothing is an error: the script then prints no figure and exits 1.
Failed checks are figures, not errors (exit 0). Work files go to $SIGNOFF_DIR, or to
build/logic outside signoff.
"""
import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9]+)$")
TIME_LIMIT_S = 600  # a run that hangs is stopped and is an error; a normal run takes seconds

PARTS = {
    "bench": {
        "top": "logic_tb",
        "bench": "bench/logic_tb.sv",
        "end": "logic_bench_end",
        "figures": ["word_checks", "model_checks", "latency_checks", "model_updates", "checks", "failures"],
        "count": "checks",
        "shown": ("FAIL ",),
    },
    "reset": {
        "top": "logic_reset_tb",
        "bench": "bench/logic_reset.sv",
        "end": "logic_reset_end",
        "figures": ["reset_checks", "reset_unknowns"],
        "count": "reset_checks",
        "shown": ("UNKNOWN ",),
    },
}


class BenchError(Exception):
    pass


def parse(text, part):
    """The figures of one bench's output; BenchError unless the bench ran to its end
    line, printed each figure once and checked something."""
    spec = PARTS[part]
    lines = text.splitlines()
    if spec["end"] not in (ln.strip() for ln in lines):
        raise BenchError(f"{part}: the bench stopped before its end line ({spec['end']})")
    figures = {}
    for ln in lines:
        m = FIGURE.match(ln.strip())
        if not m:
            continue
        name, value = m.group(1), int(m.group(2))
        if name in figures:
            raise BenchError(f"{part}: figure {name} printed twice")
        figures[name] = value
    missing = [n for n in spec["figures"] if n not in figures]
    if missing:
        raise BenchError(f"{part}: figures missing: {', '.join(missing)}")
    if figures[spec["count"]] <= 0:
        raise BenchError(f"{part}: the bench checked nothing ({spec['count']} = {figures[spec['count']]})")
    return {n: figures[n] for n in spec["figures"]}


def run_part(part, rtl, model, out):
    spec = PARTS[part]
    sources = [ROOT / spec["bench"], rtl] + ([model] if model else [])
    for s in sources:
        if not pathlib.Path(s).is_file():
            raise BenchError(f"{part}: missing file {s}")
    image = out / f"{spec['top']}.vvp"
    cmd = ["iverilog", "-g2012", "-I", str(ROOT / "bench"), "-o", str(image), "-s", spec["top"]]
    if model and "y_re_bits" in pathlib.Path(model).read_text():
        cmd.append("-DMODEL_BITS")  # the model's fallback ports ($realtobits)
    cmd += [str(s) for s in sources]
    try:
        comp = subprocess.run(cmd, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except FileNotFoundError as e:
        raise BenchError(f"{part}: {e}") from e
    (out / f"{spec['top']}.compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0 or not image.is_file():
        raise BenchError(f"{part}: iverilog failed:\n{comp.stdout}{comp.stderr}")
    try:
        sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=TIME_LIMIT_S, cwd=out)
    except subprocess.TimeoutExpired as e:
        raise BenchError(f"{part}: vvp did not finish in {TIME_LIMIT_S} s") from e
    (out / f"{spec['top']}.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"{part}: vvp exited with {sim.returncode}:\n{sim.stdout[-2000:]}{sim.stderr[-2000:]}")
    figures = parse(sim.stdout, part)
    shown = [ln for ln in sim.stdout.splitlines() if ln.startswith(spec["shown"])]
    return figures, shown


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rtl", default=str(ROOT / "rtl/vetiq_enc.sv"))
    ap.add_argument("--model", default=str(ROOT / "model/vetiq_model.sv"))
    ap.add_argument("--only", choices=sorted(PARTS), help="run one of the two benches")
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build/logic"))
    args = ap.parse_args(argv)
    out = pathlib.Path(args.out).absolute()
    out.mkdir(parents=True, exist_ok=True)

    parts = [args.only] if args.only else ["bench", "reset"]
    figures, shown = {}, []
    try:
        for part in parts:
            f, s = run_part(part, args.rtl, args.model if part == "bench" else None, out)
            figures.update(f)
            shown += s
    except BenchError as e:
        print(f"logic bench error: {e}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for ln in shown:
        print(ln)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
