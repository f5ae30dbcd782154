"""Running one ngspice deck in batch for the project's command benches (scripts/top_bench.py,
model/bench.py), as signoff voids a plain deck's run: any error voids it."""
import pathlib
import re
import subprocess

from .wave import MeasError

# ngspice's messages that void a run
FATAL = re.compile(r"^\s*(error|fatal)\b|\berror:|timestep too small|aborted|singular matrix|doanalyses",
                   re.I)


def run(deck, cwd):
    """Run DECK (a path) with `ngspice -b` in folder CWD, its output into DECK's name
    with .log; MeasError if ngspice exits non-zero or prints an error."""
    deck = pathlib.Path(deck)
    log = pathlib.Path(cwd) / (deck.stem + ".log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, stdout=f, stderr=subprocess.STDOUT)
    bad = [ln for ln in log.read_text(errors="replace").splitlines() if FATAL.search(ln)]
    if r.returncode != 0 or bad:
        raise MeasError(f"ngspice failed on {deck.name} (exit {r.returncode}; see {log}): " + "; ".join(bad[:3]))
