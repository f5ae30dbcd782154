"""Merge the parallel fingers of Magic's extraction of the drawn array (R-5).

Magic extracts each finger as a device: the array's 168 schematic devices become 1,040
(with the dummies). Fingers of one device share all four terminals, so they are merged
into one device of the summed width, junction areas and perimeters, with nf = the
finger count: the same device as the schematic's (W x 8, nf x 8). Dummies (every
terminal on VSS) are dropped, as netgen drops them. Every capacitor of the extraction
is kept, so the netlist holds all of Magic's capacitance.

Usage: python3 scripts/merge_fingers.py EXTRACTED.spice MERGED.spice
"""
import re
import sys
from collections import OrderedDict


def main(src, dst):
    lines = open(src).read().split("\n")
    # join continuation lines
    joined = []
    for ln in lines:
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:].strip()
        else:
            joined.append(ln)
    groups = OrderedDict()
    out_head, out_tail, caps = [], [], []
    n_dev = n_dummy = 0
    in_body = False
    for ln in joined:
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower().startswith(".subckt"):
            out_head.append(ln)
            in_body = True
            continue
        if tok[0].lower().startswith(".ends"):
            out_tail.append(ln)
            continue
        if not in_body:
            out_head.append(ln)
            continue
        if tok[0][0] in "Xx" and len(tok) >= 6 and "=" not in tok[5]:
            n_dev += 1
            d, g, s_, b, model = tok[1:6]
            params = dict(p.lower().split("=", 1) for p in tok[6:])
            if d == g == s_ == b:
                n_dummy += 1
                continue
            key = (model, g, b, params["l"]) + tuple(sorted((d, s_)))
            if key not in groups:
                groups[key] = dict(d=d, s=s_, w=0.0, ad=0.0, as_=0.0, pd=0.0, ps=0.0, nf=0)
            gr = groups[key]
            # keep the first finger's orientation; a finger turned the other way adds its
            # drain to the source side and the reverse
            same = (d, s_) == (gr["d"], gr["s"])
            ad, as_ = float(params.get("ad", 0)), float(params.get("as", 0))
            pd, ps = float(params.get("pd", 0)), float(params.get("ps", 0))
            gr["w"] += float(params["w"])
            gr["ad"] += ad if same else as_
            gr["as_"] += as_ if same else ad
            gr["pd"] += pd if same else ps
            gr["ps"] += ps if same else pd
            gr["nf"] += int(float(params.get("nf", 1)))
            continue
        if tok[0][0] in "Cc":
            caps.append(ln)
            continue
        caps.append(ln)
    out = list(out_head)
    n_mim = sum(1 for c in caps if c[0] in "Xx")
    out.insert(1, f"* fingers merged by scripts/merge_fingers.py: {n_dev} extracted transistors, "
                  f"{n_dummy} dummies dropped, {len(groups)} transistors; {n_mim} MIM capacitors and "
                  f"{len(caps) - n_mim} wiring capacitors kept")
    for i, (key, gr) in enumerate(groups.items()):
        model, g, b, l = key[:4]
        out.append(f"XM{i} {gr['d']} {g} {gr['s']} {b} {model} w={gr['w']:.6g} l={l} nf={gr['nf']} "
                   f"ad={gr['ad']:.6g} as={gr['as_']:.6g} pd={gr['pd']:.6g} ps={gr['ps']:.6g}")
    out += caps
    out += out_tail
    open(dst, "w").write("\n".join(out) + "\n")
    print(f"{src}: {n_dev} transistors ({n_dummy} dummies) -> {len(groups)}; "
          f"{n_mim} MIM and {len(caps) - n_mim} wiring capacitors")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
