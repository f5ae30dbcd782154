"""The model bench's 64-QAM burst: its codes, and its score after the matched filter.

The burst (fixed seed): SYMBOLS 64-QAM symbols (levels +/-1, 3, 5, 7 on each axis),
shaped by a root-raised-cosine filter (roll-off ROLLOFF, SPAN symbols long) at SPS frames
a symbol, so 54.24 MS/s / SPS = 6.78 Msymbol/s, one sample a frame (one code a frame, as
the logic takes them). The samples are scaled so that the largest of |I| and |Q| over
the burst is full scale (63: no code clips), rounded to the 7-bit sign-magnitude codes,
and framed by code zero before and after.

The score: the model's output, one complex envelope sample a carrier cycle (8 a
frame), through the matched filter (the same root-raised-cosine at 8 x SPS cycles a
symbol), sampled once a symbol; the delay is the whole number of carrier cycles that
gives the least EVM, and one complex gain is fitted (meas.evm): no equaliser, no
predistortion. Every symbol of the burst is scored: the codes include the filter's
tails, so the first and last symbols are shaped like the others.
"""
import numpy as np

from meas import evm
from meas.wave import MeasError

SEED = 43392          # the burst's symbols (numpy default_rng)
SYMBOLS = 1024        # symbols in the burst, all scored
SPS = 8               # frames a symbol: 6.78 Msymbol/s
ROLLOFF = 0.35
SPAN = 12             # filter length in symbols
CYCLES = 8            # carrier cycles a frame
LEAD = 4              # frames of code zero before the burst
FULL = 63


def rrc(beta, span, sps):
    """Root-raised-cosine taps, span symbols long at sps samples a symbol, unit energy."""
    n = span * sps
    t = (np.arange(n + 1) - n / 2) / sps
    h = np.empty_like(t)
    for k, x in enumerate(t):
        if abs(x) < 1e-12:
            h[k] = 1 - beta + 4 * beta / np.pi
        elif beta > 0 and abs(abs(x) - 1 / (4 * beta)) < 1e-9:
            h[k] = beta / np.sqrt(2) * ((1 + 2 / np.pi) * np.sin(np.pi / (4 * beta))
                                        + (1 - 2 / np.pi) * np.cos(np.pi / (4 * beta)))
        else:
            h[k] = (np.sin(np.pi * x * (1 - beta)) + 4 * beta * x * np.cos(np.pi * x * (1 + beta))) / (
                np.pi * x * (1 - (4 * beta * x) ** 2))
    return h / np.sqrt(np.sum(h ** 2))


def symbols(seed=SEED, n=SYMBOLS):
    """The burst's 64-QAM symbols, levels +/-1, 3, 5, 7 on each axis."""
    rng = np.random.default_rng(seed)
    levels = np.arange(-7, 8, 2)
    return rng.choice(levels, n) + 1j * rng.choice(levels, n)


def codes(sym, sps=SPS, beta=ROLLOFF, span=SPAN, lead=LEAD, tail=None):
    """Signed codes (I, Q) a frame: lead frames of zero, the shaped burst with the filter's
    tails, then tail frames of zero (default: the filter's span)."""
    up = np.zeros(len(sym) * sps, complex)
    up[::sps] = sym
    x = np.convolve(up, rrc(beta, span, sps))
    scale = FULL / max(np.max(np.abs(x.real)), np.max(np.abs(x.imag)))
    ci = np.rint(x.real * scale).astype(int)
    cq = np.rint(x.imag * scale).astype(int)
    if max(np.max(np.abs(ci)), np.max(np.abs(cq))) > FULL:
        raise MeasError("a burst code is over full scale")
    tail = span * sps if tail is None else tail
    z = [(0, 0)] * lead
    return z + list(zip(ci.tolist(), cq.tolist())) + [(0, 0)] * tail


def score(y, sym, first_cycle, sps=SPS, beta=ROLLOFF, span=SPAN, search=None):
    """EVM (dB) of the burst after the matched filter, and what it took.

    y: the model's output, one sample a carrier cycle; first_cycle: the index in y of the
    first carrier cycle of the burst's first frame (its first nonzero frame at the
    earliest). The delay is searched in quarter carrier cycles over `search` cycles
    (default: two symbols) around the nominal one. Returns (evm_db, delay in cycles,
    gain, z) with z the matched filter's samples at the chosen delay."""
    y = np.asarray(y, complex)
    m = CYCLES * sps
    g = rrc(beta, span, m)
    z = np.convolve(y, g)
    # the burst's symbol k peaks, through both filters, span symbols after its frame
    nominal = first_cycle + span * m
    search = 2 * m if search is None else search
    best = None
    for q in range(-2 * search, 2 * search + 1):
        d = nominal + q / 4
        pos = d + m * np.arange(len(sym))
        k = np.floor(pos).astype(int)
        if k[0] < 0 or k[-1] + 1 >= len(z):
            continue
        f = pos - k
        zs = (1 - f) * z[k] + f * z[k + 1]
        e, gain = evm.evm(zs, sym)
        if best is None or e < best[0]:
            best = (e, d, gain, zs)
    if best is None:
        raise MeasError("the model's output is too short for the burst")
    e, d, gain, zs = best
    if e <= 0:
        return -300.0, d, gain, zs
    return 20 * np.log10(e), d, gain, zs
