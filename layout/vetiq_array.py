"""vetiq_array: the drawn I and Q unit arrays of the VETIQ RF-DAC (klayout.db).

Run by $PYTHON_EXE (KLayout's Python): `make gds` writes build/gds/vetiq_array.gds.
Every device is drawn here (sky130A's KLayout PCells lack their Python modules).

Floorplan (architecture, Drawn array):
- Two rows of 14 cells (7 MSB, 7 LSB each) with the clock spine between them; row B is
  row A mirrored about the spine's centre line, with I and Q exchanged. The I and Q
  cells alternate along each row, so the I and Q groups have the same x centroid and
  y centroids mirrored about the centre (+/-1.9 um: 7 cells a group cannot split
  evenly over two rows); printed when run. Thermometer bits fill from the centre out.
- Unit cell: P branch and N branch side by side (N mirrored), each branch from the
  spine outwards: VSS bar on a substrate tap row, clock switch (nfet_01v8, gate = its
  pulse), bar m, data switch (nfet_01v8, gate = the cell's bit), bar s, cascode
  (nfet_g5v0d10v5, gate bar VCAS), drain bar, a second tap row (LU.2).
- An MSB branch is one stack a device: a 16-finger cascode and 8-finger switches whose
  fingers share the inner nodes s and m through one bar each (design review RP-1), so
  netgen sees the schematic's W x 8, nf x 8 devices.
- The drains go out to the two drain buses on metal 3 at the row's outer edge (RFN
  inner, RFP outer); the rows' buses are joined by metal 4 straps at both ends.
- The spine: IP, IN, QP, QN on metal 3, 1 um wide, each with a VSS line on both sides,
  between the two rows and so between their drain buses (DR-3). Each branch's clock
  gate hangs from its line by one metal 2 drop (row A from the gate bar's outer end,
  row B from its inner end, so no drop of one row crosses the spine beside one of the
  other). The four lines run side by side from the same (left) end, so they reach a
  cell position over the same length of spine; a cell's P and N drops lie one cell
  width apart and differ in length by the lines' pitch in the spine (at most 8 um).
- The 28 data lines enter from the left (sgen side) on metal 3, 14 over each row, each
  between two VSS shields, and drop on metal 2 in the gap between a cell's P and N
  branches to the data-switch gate bar that the two branches share.
- VCAS: a metal 2 line over each row's cascode gate bars, the two joined at both
  ends; its own decoupling, 8 cap_mim_m3_1 (bottom plates on VSS), stands beyond the
  right end, where no data track runs, and hangs off the right join.
- Dummies, every terminal (gate, drain, source, body) on VSS, so that netgen drops them:
  a dummy cell at each end of each row, and a row of nfet_01v8 dummies along each
  row's outer edge (beyond the drain-side tap row): a ring round the array.
"""
import os
import sys

import klayout.db as db

GRID = 0.005

# sky130 GDS layers
L = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "npc": (95, 20), "capm": (89, 44),
    "m1lbl": (68, 5), "m2lbl": (69, 5), "m3lbl": (70, 5), "m4lbl": (71, 5),
    "m1pin": (68, 16), "m2pin": (69, 16), "m3pin": (70, 16), "m4pin": (71, 16),
}


def s(v):
    return round(v / GRID) * GRID


class Drawer:
    def __init__(self, ly):
        self.ly = ly
        self.idx = {k: ly.layer(*v) for k, v in L.items()}

    def box(self, cell, layer, x1, y1, x2, y2):
        x1, x2 = sorted((s(x1), s(x2)))
        y1, y2 = sorted((s(y1), s(y2)))
        if x2 - x1 < GRID / 2 or y2 - y1 < GRID / 2:
            raise ValueError(f"empty box on {layer}: {x1} {y1} {x2} {y2}")
        cell.shapes(self.idx[layer]).insert(db.DBox(x1, y1, x2, y2))

    def text(self, cell, layer, name, x, y):
        cell.shapes(self.idx[layer]).insert(db.DText(name, db.DTrans(db.DVector(s(x), s(y)))))

    def cuts(self, cell, layer, x1, y1, x2, y2, size, space):
        """As many square cuts as fit in [x1,x2] x [y1,y2], centred."""
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-9) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-9) + 1)
        wx = nx * size + (nx - 1) * space
        wy = ny * size + (ny - 1) * space
        ox = s((x1 + x2 - wx) / 2)
        oy = s((y1 + y2 - wy) / 2)
        for i in range(nx):
            for j in range(ny):
                x = ox + i * pitch
                y = oy + j * pitch
                self.box(cell, layer, x, y, x + size, y + size)

    # one contact of each kind, centred at (x, y)
    def poly_contact(self, cell, x, y, to_m2=True):
        """poly pad with licon (npc), li, mcon, met1 pad and (to_m2) via1 + met2 pad."""
        self.box(cell, "poly", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(cell, "npc", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(cell, "li", x - 0.175, y - 0.175, x + 0.175, y + 0.175)
        self.box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(cell, "m1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if to_m2:
            self.via1(cell, x, y)

    def via1(self, cell, x, y):
        self.box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(cell, "m1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(cell, "m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via2(self, cell, x, y):
        self.box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(cell, "m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(cell, "m3", x - 0.18, y - 0.18, x + 0.18, y + 0.18)

    def via3(self, cell, x, y):
        self.box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(cell, "m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(cell, "m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# ---------------------------------------------------------------------------
# Device geometry (from the kit's Magic device generator: finger pitch, diffusion
# extension and contact placement of nfet_g5v0d10v5 and nfet_01v8)
HV = dict(l=0.5, gap=0.29, ext=0.29, pitch=0.79)    # nfet_g5v0d10v5
LV = dict(l=0.15, gap=0.33, ext=0.31, pitch=0.48)   # nfet_01v8
STRIP_OFF = 0.145   # diffusion edge to the centre of the outer contact strip


def diff_width(dev, nf):
    return nf * dev["pitch"] - dev["gap"] + 2 * dev["ext"]


def strips(dev, xd, nf):
    """x centres of the nf + 1 source/drain strips of a device whose diffusion starts at xd."""
    return [s(xd + STRIP_OFF + i * dev["pitch"]) if i < nf else s(xd + diff_width(dev, nf) - STRIP_OFF)
            for i in range(nf + 1)]


def draw_mos(d, cell, dev, xd, yd, nf, w, bar_y, strip_ext):
    """Fingered nfet: diffusion [xd, xd+width] x [yd, yd+w], gates joined by a poly bar
    [bar_y]; strip_ext[i] = (y_lo, y_hi) of strip i's metal 1 (beyond the diffusion to
    its bar). Returns the strip centres and the gate x ranges."""
    wd = diff_width(dev, nf)
    d.box(cell, "diff", xd, yd, xd + wd, yd + w)
    gates = []
    for i in range(nf):
        gx = s(xd + dev["ext"] + i * dev["pitch"])
        gates.append((gx, gx + dev["l"]))
        y_lo = min(yd - 0.2, bar_y[0])
        y_hi = max(yd + w + 0.2, bar_y[1])
        d.box(cell, "poly", gx, y_lo, gx + dev["l"], y_hi)
    xs = strips(dev, xd, nf)
    for i, xc in enumerate(xs):
        # licons along the strip, li over them, mcons, metal 1
        y1, y2 = yd + 0.12, yd + w - 0.12
        d.cuts(cell, "licon", xc - 0.085, y1, xc + 0.085, y2, 0.17, 0.17)
        d.box(cell, "li", xc - 0.085, yd + 0.04, xc + 0.085, yd + w - 0.04)
        d.cuts(cell, "mcon", xc - 0.085, yd + 0.1, xc + 0.085, yd + w - 0.1, 0.17, 0.19)
        lo, hi = strip_ext[i]
        d.box(cell, "m1", xc - 0.115, min(lo, yd + 0.04), xc + 0.115, max(hi, yd + w - 0.04))
    return xs, gates


# ---------------------------------------------------------------------------
# Branch (row-A orientation: y = 0 at the spine side, the drain side up; x = 0 at the
# branch's outer edge, the cell's gap on the right).
Y = dict(
    tap=(0.25, 0.66), vss=(0.10, 0.72),
    kbar=(1.00, 1.37), kdiff=1.62, w_lv=3.0,
    mbar=(4.90, 5.30), ddiff=5.60, dbar=(8.85, 9.22),
    sbar=(9.50, 9.90), hvi=(10.0, 19.85), cdiff=10.60, w_hv=8.0,
    vbar=(18.85, 19.35), dtop=(19.60, 20.00),
    vcas=(18.85, 19.35),            # metal 2 VCAS line
    tap_top=(20.45, 20.86), vss_top=(20.30, 21.00),   # substrate taps at the drain side (LU.2)
    edge=(21.30, 22.60), edge_gate=(21.70, 22.20),     # the ring's dummy row at the outer edge
    rfn=(23.00, 25.00), rfp=(25.60, 27.60),
    track0=-0.30, track_w=0.36, shield_w=0.30, track_gap=0.35,  # data tracks (metal 3)
)
OUT = 1.0     # outer zone: VCAS gate pad
GAP = 1.6     # between the P and N branch of a cell: the bit drop


class Branch:
    """Geometry of one branch kind (MSB: 16/8/8 fingers; LSB: 2/1/1)."""

    def __init__(self, nf_hv, nf_lv):
        self.nf_hv, self.nf_lv = nf_hv, nf_lv
        self.w_hv = diff_width(HV, nf_hv)
        self.w_lv = diff_width(LV, nf_lv)
        self.width = s(OUT + self.w_hv)
        self.x_hv = OUT
        self.x_lv = s(OUT + (self.w_hv - self.w_lv) / 2)
        self.k_pad = (s(self.x_lv - 0.55), s(sum(Y["kbar"]) / 2))
        # second clock-gate pad at the inner end: row B's drops use it, so that no drop
        # of one row lies over a drop of the other where both cross the spine
        self.k_pad_in = (s(self.x_lv + self.w_lv + 0.55), s(sum(Y["kbar"]) / 2))
        self.v_pad = (s(OUT - 0.45), s(sum(Y["vbar"]) / 2))
        self.d_pad_out = (s(self.x_lv - 0.55), s(sum(Y["dbar"]) / 2))
        self.vss_x = s(self.x_lv + self.w_lv / 2)
        # drain stubs on the drain bar
        if nf_hv >= 8:
            self.stub_x = [s(self.x_hv + self.w_hv * f) for f in (0.2, 0.5, 0.8)]
        else:
            self.stub_x = [s(self.x_hv + self.w_hv / 2)]


def draw_branch(d, cell, b, dummy=False):
    """Draw one branch into `cell` (origin at its outer-bottom corner)."""
    # clock switch: strips even = VSS (down to the VSS bar), odd = m (up to the m bar)
    kd = Y["kdiff"]
    ext = []
    for i in range(b.nf_lv + 1):
        ext.append((Y["vss"][0], kd) if i % 2 == 0 else (kd, Y["mbar"][1]))
    draw_mos(d, cell, LV, b.x_lv, kd, b.nf_lv, Y["w_lv"], Y["kbar"], ext)
    # data switch: strips even = m (down), odd = s (up to the s bar)
    dd = Y["ddiff"]
    ext = []
    for i in range(b.nf_lv + 1):
        ext.append((Y["mbar"][0], dd) if i % 2 == 0 else (dd, Y["sbar"][1]))
    draw_mos(d, cell, LV, b.x_lv, dd, b.nf_lv, Y["w_lv"], Y["dbar"], ext)
    # cascode: strips even = s (down to the s bar), odd = drain (up to the drain bar)
    cd = Y["cdiff"]
    ext = []
    for i in range(b.nf_hv + 1):
        ext.append((Y["sbar"][0], cd) if i % 2 == 0 else (cd, Y["dtop"][1]))
    draw_mos(d, cell, HV, b.x_hv, cd, b.nf_hv, Y["w_hv"], Y["vbar"], ext)

    x_lv_end = b.x_lv + b.w_lv
    x_hv_end = b.x_hv + b.w_hv
    left = 0.05 if dummy else None
    # gate bars (poly)
    d.box(cell, "poly", b.k_pad[0] - 0.2, Y["kbar"][0],
          (x_lv_end - LV["ext"]) if dummy else b.k_pad_in[0] + 0.2, Y["kbar"][1])
    d.box(cell, "poly", (b.d_pad_out[0] - 0.2) if dummy else b.x_lv + LV["ext"], Y["dbar"][0],
          b.width + GAP / 2, Y["dbar"][1])
    d.box(cell, "poly", b.v_pad[0] - 0.2, Y["vbar"][0], x_hv_end - HV["ext"], Y["vbar"][1])
    # gate contacts
    d.poly_contact(cell, *b.k_pad, to_m2=not dummy)
    if not dummy:
        d.poly_contact(cell, *b.k_pad_in)
    d.poly_contact(cell, *b.v_pad, to_m2=not dummy)
    if dummy:
        d.poly_contact(cell, *b.d_pad_out, to_m2=False)
    # metal 1 bars
    d.box(cell, "m1", left if dummy else b.x_lv, Y["mbar"][0], x_lv_end, Y["mbar"][1])
    d.box(cell, "m1", left if dummy else b.x_hv, Y["sbar"][0], x_hv_end, Y["sbar"][1])
    d.box(cell, "m1", left if dummy else b.x_hv, Y["dtop"][0], x_hv_end, Y["dtop"][1])
    if dummy:
        # every terminal on VSS: a metal 1 strap along the outer edge ties the bars and
        # the three gate pads to the VSS bar
        d.box(cell, "m1", 0.05, Y["vss"][0], 0.35, Y["vss_top"][1])
        d.box(cell, "m1", 0.05, b.k_pad[1] - 0.2, b.k_pad[0], b.k_pad[1] + 0.2)
        d.box(cell, "m1", 0.05, b.d_pad_out[1] - 0.2, b.d_pad_out[0], b.d_pad_out[1] + 0.2)
        d.box(cell, "m1", 0.05, b.v_pad[1] - 0.2, b.v_pad[0], b.v_pad[1] + 0.2)
    else:
        # drain stubs: via1 on the drain bar (metal 2 goes on at the row level)
        for x in b.stub_x:
            d.via1(cell, x, sum(Y["dtop"]) / 2)
        # VSS: via1 on the VSS bar for the stub to the spine
        d.via1(cell, b.vss_x, sum(Y["vss"]) / 2)


# ---------------------------------------------------------------------------
# Placement
ROW_TYPES = "MMMLLLMLLLLMMM"      # the same local sequence in both rows
# axes of row A's MSB and LSB positions in order; row B takes the other axis
ROWA_MSB = "IQIQIQI"
ROWA_LSB = "QIQIQIQ"
CELL_SPACE = 0.6
DUMMY_ROW_GAP = 0.8


def cell_width(br):
    return 2 * br.width + GAP


def row_layout(bm, bl, bd):
    """x of each cell in a row (left dummy, 14 cells, right dummy)."""
    xs = []
    x = 0.0
    kinds = ["D"] + list(ROW_TYPES) + ["D"]
    for k in kinds:
        br = {"M": bm, "L": bl, "D": bd}[k]
        xs.append((k, s(x), br))
        x += cell_width(br) + CELL_SPACE
    return xs, s(x - CELL_SPACE)


def assign(rows_axes):
    """Thermometer indices: for each axis and kind, bits 0.. from the centre outwards."""
    pass


def main(out):
    ly = db.Layout()
    ly.dbu = 0.001
    d = Drawer(ly)
    top = ly.create_cell("vetiq_array")

    bm = Branch(16, 8)
    bl = Branch(2, 1)
    bd = Branch(2, 1)
    c_m = ly.create_cell("vetiq_array_bm")
    draw_branch(d, c_m, bm)
    c_l = ly.create_cell("vetiq_array_bl")
    draw_branch(d, c_l, bl)
    c_d = ly.create_cell("vetiq_array_bd")
    draw_branch(d, c_d, bd, dummy=True)
    bcell = {"M": c_m, "L": c_l, "D": c_d}

    cells, w_row = row_layout(bm, bl, bd)
    ROW_W[0] = w_row

    # spine (global y, centred on 0), top to bottom
    spine = [("VSS", 0.5), ("IP", 1.0), ("VSS", 0.5), ("IN", 1.0), ("VSS", 0.5),
             ("QP", 1.0), ("VSS", 0.5), ("QN", 1.0), ("VSS", 0.5)]
    sp_space = 0.35
    h = sum(w for _, w in spine) + sp_space * (len(spine) - 1)
    y = h / 2
    lines = []
    for name, w in spine:
        lines.append((name, s(y - w), s(y)))
        y -= w + sp_space
    y0a = s(h / 2 + 0.6)

    # row placement: row A at (0, y0a); row B = row A mirrored about the spine's centre
    # line (y -> -y), with I and Q exchanged
    ta = db.DTrans(db.DTrans.R0, db.DVector(0, y0a))
    tb = db.DTrans(db.DTrans.M0, db.DVector(0, -y0a))

    # cell assignment: (row, position) -> (kind, axis)
    plan = []
    for r in (0, 1):
        mi = li = 0
        for k, x, br in cells:
            if k == "M":
                ax = ROWA_MSB[mi]
                mi += 1
            elif k == "L":
                ax = ROWA_LSB[li]
                li += 1
            else:
                ax = None
            if r == 1 and ax:
                ax = "Q" if ax == "I" else "I"
            plan.append(dict(row=r, kind=k, x=x, br=br, axis=ax))
    # global centre of each cell, thermometer indices from the centre outwards
    for p in plan:
        xc = p["x"] + cell_width(p["br"]) / 2
        yc = y0a + 12.0
        gx, gy = (xc, yc) if p["row"] == 0 else (xc, -yc)
        p["gx"], p["gy"] = gx, gy
    for ax in "IQ":
        for k in "ML":
            grp = [p for p in plan if p["axis"] == ax and p["kind"] == k]
            grp.sort(key=lambda p: (abs(p["gx"] - w_row / 2), p["row"], p["gx"]))
            for i, p in enumerate(grp):
                p["bit"] = f"{ax}{k}{i}"

    # centroids (weighted by units)
    for ax in "IQ":
        grp = [p for p in plan if p["axis"] == ax]
        wsum = sum(8 if p["kind"] == "M" else 1 for p in grp)
        cx = sum((8 if p["kind"] == "M" else 1) * p["gx"] for p in grp) / wsum
        cy = sum((8 if p["kind"] == "M" else 1) * p["gy"] for p in grp) / wsum
        print(f"# centroid {ax}: x {cx - w_row / 2:+.3f} um, y {cy:+.3f} um from the array centre ({wsum} units)")

    rows = []
    tracks_of_row = []
    for r, trans in ((0, ta), (1, tb)):
        rc = ly.create_cell(f"vetiq_array_row{'AB'[r]}")
        rows.append(rc)
        # spine lines in the row's local frame
        def local_y(gy1, gy2):
            if r == 0:
                return gy1 - y0a, gy2 - y0a
            return -gy2 - y0a, -gy1 - y0a
        line_y = {}
        vss_near = None
        for name, y1, y2 in lines:
            ly1, ly2 = local_y(y1, y2)
            if name != "VSS":
                line_y[name] = (ly1, ly2)
            elif vss_near is None or ly2 > vss_near[1]:
                vss_near = (ly1, ly2)
        mine = [p for p in plan if p["row"] == r]
        track, shields = track_layout(mine)
        tracks_of_row.append(track)
        draw_row(d, rc, mine, bcell, line_y, vss_near, track, shields, w_row, inner=(r == 1))
        top.insert(db.DCellInstArray(rc.cell_index(), trans))

    # the spine
    x_port = -14.0
    x_end = w_row + 2.0
    for name, y1, y2 in lines:
        x2 = x_end + 2.0 if name == "VSS" else x_end
        d.box(top, "m3", x_port, y1, x2, y2)
    # VSS lines joined at the right end
    d.box(top, "m3", x_end + 1.0, lines[-1][1], x_end + 2.0, lines[0][2])
    for name, y1, y2 in lines:
        if name in ("IP", "IN", "QP", "QN"):
            label(d, top, "m3", name, x_port + 0.5, (y1 + y2) / 2, 0.4)
    label(d, top, "m3", "VSS", x_port + 0.5, (lines[0][1] + lines[0][2]) / 2, 0.2)

    # data tracks: ports at the left end of each row's tracks (drawn in the row cells)
    for r, trans in ((0, ta), (1, tb)):
        mine = [p for p in plan if p["row"] == r and p["axis"]]
        for p in mine:
            y1, y2 = tracks_of_row[r][p["bit"]]
            pt = trans * db.DPoint(X_TRACK_START + 0.5, (y1 + y2) / 2)
            name = p["bit"]
            port = {"IM": "IM", "IL": "IL", "QM": "QM", "QL": "QL"}[name[:2]] + name[2:]
            label(d, top, "m3", port, pt.x, pt.y, 0.15)

    draw_vcas_mim(d, top, w_row, lines)

    # VCAS: the rows' metal 2 lines joined at both ends by metal 2 verticals
    vy_a = y0a + sum(Y["vcas"]) / 2
    for xv in (X_VCAS, w_row - X_VCAS):
        d.box(top, "m2", xv - 0.3, -vy_a - 0.25, xv + 0.3, vy_a + 0.25)
    label(d, top, "m2", "VCAS", X_VCAS, 0.0, 0.25)

    # drain buses joined by metal 4 straps at both ends
    for xs in (X_STRAP, w_row - X_STRAP):
        for net, off in (("RFP", -1.4), ("RFN", 1.4)):
            xc = xs + off if xs < 0 else xs - off
            bus = Y["rfp"] if net == "RFP" else Y["rfn"]
            ya = y0a + bus[1]
            d.box(top, "m4", xc - 1.0, -ya, xc + 1.0, ya)
            for sign in (1, -1):
                yb = sign * (y0a + sum(bus) / 2)
                for dy in (-0.6, 0.0, 0.6):
                    for dx in (-0.6, 0.0, 0.6):
                        d.via3(top, xc + dx, yb + dy)
            if xs < 0:
                label(d, top, "m4", net, xc, 0.0, 0.5)

    ly.write(out)
    print(f"# {out}: {w_row:.2f} um rows")


X_TRACK_START = -14.0     # row frame: where the data tracks begin (the sgen side)
X_VCAS = -4.0             # row frame: the VCAS joins
X_STRAP = -9.0            # row frame: the drain straps


def label(d, cell, layer, name, x, y, half):
    d.text(cell, layer + "lbl", name, x, y)
    d.box(cell, layer + "pin", x - half, y - half, x + half, y + half)


EDGE_SEG = 7.0      # width of one edge dummy (nfet_01v8 W = 7 um, L = 0.5 um: a model bin)
EDGE_GAP = 0.6


def draw_edge_dummies(d, rc, x_first, x_last):
    """The ring's dummy row along the row's outer edge: nfet_01v8 segments of W = 7 um
    under one horizontal gate, source (next to the tap row), drain and gate on VSS."""
    e, g = Y["edge"], Y["edge_gate"]
    x1, x2 = x_first + 1.6, x_last - 1.6
    n = int((x2 - x1 + EDGE_GAP) / (EDGE_SEG + EDGE_GAP))
    used = n * EDGE_SEG + (n - 1) * EDGE_GAP
    x = s(x1 + (x2 - x1 - used) / 2)
    src = (e[0] + 0.06, e[0] + 0.23)       # licon rows
    drn = (e[1] - 0.23, e[1] - 0.06)
    for _ in range(n):
        d.box(rc, "diff", x, e[0], x + EDGE_SEG, e[1])
        for r in (src, drn):
            d.cuts(rc, "licon", x + 0.1, r[0], x + EDGE_SEG - 0.1, r[1], 0.17, 0.17)
            d.box(rc, "li", x + 0.02, r[0], x + EDGE_SEG - 0.02, r[1])
            d.cuts(rc, "mcon", x + 0.1, r[0], x + EDGE_SEG - 0.1, r[1], 0.17, 0.19)
        x = s(x + EDGE_SEG + EDGE_GAP)
    d.box(rc, "nsdm", x1 - 0.125, e[0] - 0.125, x2 + 0.125, e[1] + 0.125)
    d.box(rc, "poly", x_first + 0.6, g[0], x_last - 0.6, g[1])
    # metal 1: the source row joins the VSS bar; the drain row and the gate pads join
    # it through a block at each end
    d.box(rc, "m1", x_first, Y["vss_top"][0], x_last, src[1] + 0.06)
    d.box(rc, "m1", x_first, drn[0] - 0.06, x_last, e[1])
    for xc in (x_first + 0.8, x_last - 0.8):
        d.poly_contact(rc, xc, sum(g) / 2, to_m2=False)
    d.box(rc, "m1", x_first, Y["vss_top"][0], x_first + 1.0, e[1])
    d.box(rc, "m1", x_last - 1.0, Y["vss_top"][0], x_last, e[1])


MIM_W, MIM_L = 15.0, 15.5   # one decoupling MIM: cap_mim_m3_1 W = 15 um, L = 15.5 um
MIM_ROWS, MIM_COLS = 4, 2
MIM_GAP = 1.0
X_MIM = 13.0                  # from the rows' right end: past the drain straps and buses


def draw_vcas_mim(d, top, w_row, lines):
    """VCAS decoupling: a block of MIM_ROWS x MIM_COLS cap_mim_m3_1 beyond the right end
    of the array (the rows' metal 3 holds the shielded data tracks). Bottom plate
    (metal 3) on VSS, joined to the spine's VSS lines; top plates (metal 4) joined by
    one sheet and taken by via3, via2 and a metal 2 line under the drain straps to the
    right VCAS join. capm keeps 1.34 um from unrelated metal 3 (capm.11)."""
    h = MIM_ROWS * MIM_L + (MIM_ROWS - 1) * MIM_GAP
    w = MIM_COLS * MIM_W + (MIM_COLS - 1) * MIM_GAP
    x0 = w_row + X_MIM            # bottom plate's left edge
    xc0 = x0 + 1.1                # first capm
    d.box(top, "m3", x0, -h / 2 - 0.2, xc0 + w + 0.2, h / 2 + 0.2)
    for i in range(MIM_COLS):
        for j in range(MIM_ROWS):
            x = s(xc0 + i * (MIM_W + MIM_GAP))
            y = s(-h / 2 + j * (MIM_L + MIM_GAP))
            d.box(top, "capm", x, y, x + MIM_W, y + MIM_L)
            d.cuts(top, "via3", x + 0.3, y + 0.3, x + MIM_W - 0.3, y + MIM_L - 0.3, 0.2, 0.2)
    d.box(top, "m4", xc0 + 0.2, -h / 2 + 0.2, xc0 + w - 0.2, h / 2 - 0.2)
    # bottom plate to the spine's VSS join bar (metal 3 along the middle VSS line)
    mid = lines[len(lines) // 2]
    d.box(top, "m3", w_row + 3.0, mid[1], x0 + 0.5, mid[2])
    # top plates to VCAS: metal 4 arm, via3 and via2 stack left of the plate, metal 2 to
    # the right VCAS join
    yv = s(mid[2] + 2.5)
    xv = x0 - 0.7                 # metal 3 pad 0.5 um from the plate (met3.3d)
    d.box(top, "m4", xv - 0.3, yv - 0.6, xc0 + 1.0, yv + 0.6)
    d.box(top, "m3", xv - 0.2, yv - 0.55, xv + 0.2, yv + 0.55)
    for dy in (-0.3, 0.3):
        d.via3(top, xv, yv + dy)
        d.via2(top, xv, yv + dy)
    d.box(top, "m2", w_row - X_VCAS - 0.3, yv - 0.6, xv + 0.3, yv + 0.6)


ROW_W = [0.0]


GROUPS = ("IM", "IL", "QL", "QM")


def track_layout(mine):
    """The row's 14 data tracks, bottom up (I MSB, I LSB, Q LSB, Q MSB, each by bit),
    each between two VSS lines: a VSS shield between every two tracks, and below the
    first the spine's outer VSS line. A data line then couples to VSS, not to another
    data line that loads in another idle quarter or switches the other way (a whole-
    circuit pout run at tt with the tracks side by side pushed IL0 to 2.07 V).
    Returns {bit: (y1, y2)} and the shields' (y1, y2)."""
    y = Y["track0"]
    track, shields = {}, []
    first = True
    for g in GROUPS:
        bits = sorted((p["bit"] for p in mine if p["axis"] and p["bit"][:2] == g), key=lambda b: int(b[2:]))
        for b in bits:
            if not first:
                shields.append((s(y), s(y + Y["shield_w"])))
                y += Y["shield_w"] + Y["track_gap"]
            first = False
            track[b] = (s(y), s(y + Y["track_w"]))
            y += Y["track_w"] + Y["track_gap"]
    top = y - Y["track_gap"]
    if top > 18.56:
        raise ValueError(f"data tracks reach {top:.2f} um, into the VCAS line's space")
    return track, shields


def draw_row(d, rc, mine, bcell, line_y, vss_near, track, shields, w_row, inner):
    """One row in its own frame: branches, bit drops and tracks, drain stubs and buses,
    clock drops to the spine, VSS stubs, VCAS line, substrate tap row, implants."""
    x_first = mine[0]["x"]
    x_last = mine[-1]["x"] + cell_width(mine[-1]["br"])
    # row-wide layers
    d.box(rc, "tap", x_first + 0.2, Y["tap"][0], x_last - 0.2, Y["tap"][1])
    d.box(rc, "psdm", x_first + 0.075, Y["tap"][0] - 0.125, x_last - 0.075, Y["tap"][1] + 0.125)
    d.cuts(rc, "licon", x_first + 0.3, Y["tap"][0] + 0.12, x_last - 0.3, Y["tap"][1] - 0.12, 0.17, 0.17)
    d.box(rc, "li", x_first + 0.2, Y["tap"][0] + 0.04, x_last - 0.2, Y["tap"][1] - 0.04)
    d.cuts(rc, "mcon", x_first + 0.3, Y["tap"][0] + 0.12, x_last - 0.3, Y["tap"][1] - 0.12, 0.17, 0.19)
    d.box(rc, "m1", x_first, Y["vss"][0], x_last, Y["vss"][1])
    # second tap row at the drain side: every n diffusion within 15 um of a tap (LU.2)
    tt = Y["tap_top"]
    d.box(rc, "tap", x_first + 0.2, tt[0], x_last - 0.2, tt[1])
    d.box(rc, "psdm", x_first + 0.075, tt[0] - 0.125, x_last - 0.075, tt[1] + 0.125)
    d.cuts(rc, "licon", x_first + 0.3, tt[0] + 0.12, x_last - 0.3, tt[1] - 0.12, 0.17, 0.17)
    d.box(rc, "li", x_first + 0.2, tt[0] + 0.04, x_last - 0.2, tt[1] - 0.04)
    d.cuts(rc, "mcon", x_first + 0.3, tt[0] + 0.12, x_last - 0.3, tt[1] - 0.12, 0.17, 0.19)
    d.box(rc, "m1", x_first, Y["vss_top"][0], x_last, Y["vss_top"][1])
    draw_edge_dummies(d, rc, x_first, x_last)
    d.box(rc, "nsdm", x_first + 0.3, Y["kdiff"] - 0.125, x_last - 0.3, Y["ddiff"] + Y["w_lv"] + 0.125)
    d.box(rc, "hvi", x_first, Y["hvi"][0], x_last, Y["hvi"][1])
    d.box(rc, "hvntm", x_first + OUT - 0.185, Y["cdiff"] - 0.185, x_last - OUT + 0.185,
          Y["cdiff"] + Y["w_hv"] + 0.185)
    d.box(rc, "nsdm", x_first + OUT - 0.125, Y["cdiff"] - 0.125, x_last - OUT + 0.125,
          Y["cdiff"] + Y["w_hv"] + 0.125)
    # VCAS line and drain buses (from the left joins to past the right end)
    d.box(rc, "m2", X_VCAS - 0.3, Y["vcas"][0], w_row - X_VCAS + 0.3, Y["vcas"][1])
    d.box(rc, "m3", X_STRAP - 2.6, Y["rfn"][0], w_row - X_STRAP + 2.6, Y["rfn"][1])
    d.box(rc, "m3", X_STRAP - 2.6, Y["rfp"][0], w_row - X_STRAP + 2.6, Y["rfp"][1])
    vss_y = (vss_near[0] + vss_near[1]) / 2
    for p in mine:
        br = p["br"]
        xp = p["x"]
        xn = s(xp + 2 * br.width + GAP)
        c = bcell[p["kind"]]
        rc.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DTrans.R0, db.DVector(xp, 0))))
        rc.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(xn, 0))))
        if not p["axis"]:
            continue
        ax = p["axis"]
        for side, xo, mirror in (("P", xp, False), ("N", xn, True)):
            def gx(x):
                return s(xn - x) if mirror else s(xp + x)
            # clock drop: metal 2 from the pad down to its spine line
            kx, ky = gx(br.k_pad_in[0] if inner else br.k_pad[0]), br.k_pad[1]
            ln = line_y[ax + side]
            lyc = (ln[0] + ln[1]) / 2
            d.box(rc, "m2", kx - 0.2, lyc - 0.2, kx + 0.2, ky + 0.2)
            d.via2(rc, kx, lyc)
            # VSS stub to the nearest VSS line of the spine
            vx = gx(br.vss_x)
            d.box(rc, "m2", vx - 0.2, vss_y - 0.2, vx + 0.2, sum(Y["vss"]) / 2 + 0.2)
            d.via2(rc, vx, vss_y)
            # VCAS: via1 from the cascode gate pad to the VCAS line
            # (the pad's via1 and metal 2 sit inside the line)
            # drain stubs to RFP (P) or RFN (N)
            bus = Y["rfp"] if side == "P" else Y["rfn"]
            for x in br.stub_x:
                xx = gx(x)
                d.box(rc, "m2", xx - 0.2, Y["dtop"][0], xx + 0.2, sum(bus) / 2 + 0.2)
                d.via2(rc, xx, sum(bus) / 2)
        # bit: poly contact in the gap, metal 2 up to its track, track to the left end
        bx = s(xp + br.width + GAP / 2)
        by = s(sum(Y["dbar"]) / 2)
        d.poly_contact(rc, bx, by)
        ty1, ty2 = track[p["bit"]]
        tyc = (ty1 + ty2) / 2
        d.box(rc, "m2", bx - 0.2, min(by, tyc) - 0.2, bx + 0.2, max(by, tyc) + 0.2)
        d.via2(rc, bx, tyc)
        d.box(rc, "m3", X_TRACK_START, ty1, bx + 0.2, ty2)
    # the shields between the tracks: from the data ports to the row's right end, tied
    # at both ends to the end dummy cells' VSS straps (via2 and via1 stacked on them)
    for y1, y2 in shields:
        d.box(rc, "m3", X_TRACK_START, y1, x_last, y2)
        for xs in (x_first + 0.2, x_last - 0.2):
            yc = (y1 + y2) / 2
            d.via2(rc, xs, yc)
            # via1 with its metal 1 inside the 0.3 um strap, so it adds no edge
            d.box(rc, "via", xs - 0.075, yc - 0.075, xs + 0.075, yc + 0.075)
            d.box(rc, "m1", xs - 0.13, yc - 0.16, xs + 0.13, yc + 0.16)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vetiq_array.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    main(out)
