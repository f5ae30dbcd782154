* VETIQ block bench clkbuf_margin (make clkbuf-margin; run outside CI by
* scripts/blockbench.py at each corner, and by scripts/cross.py at the crossings): the
* input buffer's part of the ripple row and its margin to a 0.2 V input. These were
* parts of the clkbuf bench (bench/clkbuf.sp) and cost about three quarters of its
* CPU; no row gates them (the ripple row is held by bench ripple on the whole circuit).
* The buffer as the IP uses it (vetiq_clkbuf) drives div4 (held, EN = 0: its clock
* gates load CK either way) and 100 fF standing in for sgen's clock input and the CK
* wire. CLKIN: 1735.68 MHz, 0.4 V sine behind 50 ohms.
*  ck_ripple_ps_per_v the ripple row's part in the buffer: a 30 mV 27.12 MHz sine on VDDC
*                    (series source VR) moves the delay from CLKIN's rising zero crossing
*                    to CK's rising crossing of VDDC / 2; its 27.12 MHz component over one
*                    ripple period (64 CK periods from 230 ns, about 9 time constants of
*                    the local supply filters, tau 26-33 ns: the transient starts from
*                    an operating point with no clock current, so vf and vo settle
*                    first), peak ps / 30 mV (DR-5, R-2);
*                    ck_ripple_phase_deg its phase against the ripple (180: the delay
*                    falls as VDDC rises); ck_delay_ps the mean delay
*  amp0p2_ck_swing_v CK's swing with a 0.2 V input (margin), over 100-110 ns
.include $ROOT/ip/vetiq_clkbuf.spice
.include $ROOT/ip/vetiq_div4.spice
.csparam vddn={vddc}
VB VDDB vr {vddc}
VR vr 0 SIN(0 0.03 27.12e6)
Vsrc src 0 SIN(0 0.4 1735.68e6)
VEN EN 0 0
Rs src CLKIN 50
XR VDDB 0 CLKIN CK vetiq_clkbuf
XD VDDB 0 CK EN P0 P90 P180 P270 CKR vetiq_div4
Cck CK 0 100f
.control
set num_threads=1
* ---- delay's 27.12 MHz ripple sensitivity (the buffer as used) ----
* (numbers kept in control variables: a vector lives in the plot that made it)
let x = vddn
set vnom = "$&x"
let x = 1/1735.68e6
set tper = "$&x"
save CLKIN CK VDDB
* 10 ps step: 5 ps gave the same figure within 0.2 ps/V (third cut, ss_cold)
tran 10p 272n
let ckh = v(CK) - v(VDDB)/2
let wr = 2*pi*27.12e6
let ss = 0
let sc = 0
let dsum = 0
let bad = 0
let tp = 1/1735.68e6
let n = 0
while n lt 64
  let tz = (400 + n - 0.25) * $tper
  let tin = 0
  let tck = 0
  meas tran tin when v(CLKIN)=0 rise=1 td=$&tz
  meas tran tck when ckh=0 rise=1 td=$&tin
  let dd = tck - tin
  if dd le 0
    let bad = 1
  end
  if dd ge tp
    let bad = 1
  end
  let dsum = dsum + dd
  let ss = ss + dd*sin(wr*tin)
  let sc = sc + dd*cos(wr*tin)
  let n = n + 1
end
let dmean = dsum/64*1e12
let pk = 2/64*sqrt(ss*ss + sc*sc)
let sens = pk/0.03*1e12
let z = ss + j(sc)
let ph = 180/pi*ph(z)
* a failed measure keeps its old value: no figure unless every CK edge was found
if bad eq 0
  echo "ck_delay_ps = $&dmean"
  echo "ck_ripple_ps_per_v = $&sens"
  echo "ck_ripple_phase_deg = $&ph"
else
  echo "# no ripple figure: a CK rising edge is missing within a period of CLKIN's crossing"
end
alter @VR[sin] = [ 0 0 27.12e6 ]

* ---- margin: 0.2 V source amplitude ----
alter @Vsrc[sin] = [ 0 0.2 1735.68e6 ]
* 110 ns: from the operating point (no clock current) vf and vo settle with tau 26-33
* ns, and a supply still near VDDC would flatter the swing
tran 5p 110n
meas tran ckmax max v(CK) from=100n to=110n
meas tran ckmin min v(CK) from=100n to=110n
let sw = ckmax - ckmin
echo "amp0p2_ck_swing_v = $&sw"
alter @Vsrc[sin] = [ 0 0.4 1735.68e6 ]

.endc
.end
