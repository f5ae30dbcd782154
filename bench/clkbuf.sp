* VETIQ bench clkbuf: the self-biased input buffer's bias-loop stability and start-up,
* and its part of the ripple row.
* Two copies: XB, the buffer's core with its bias loop brought out and opened, for the
* loop gain; XR, the buffer as the IP uses it (vetiq_clkbuf), for the transients.
* Each drives div4 (held, EN = 0: its clock gates load CK either way) and 100 fF
* standing in for sgen's clock input and the CK wire. CLKIN: 1735.68 MHz, 0.4 V
* sine behind 50 ohms.
*  phase_margin_deg  .ac of the bias loop, opened between the resistor's end A and
*                    the inverter's gate G by 1 MH, test signal into G through 1 F;
*                    T = -v(A)/v(G), margin at T's unity crossing
*  startup_ns        VDDC ramps from 0 to vdd in 100 ns with the clock running: the
*                    end of the last CK-period window in which CK does not reach both
*                    10 % and 90 % of the instantaneous VDDC (meas/post.py clkbuf)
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
.param amp=0.4
.csparam vddn={vdd}
VB VDDB vr {vdd}
* ripple on the buffer's supply, 0 V but in the ripple transient
VR vr 0 SIN(0 0 27.12e6)
VD VDDV 0 {vdd}
Vsrc src 0 SIN(0 {amp} 1735.68e6)
VEN EN 0 0
* loop-gain copy: loop break shorted at DC (the bias loop is closed), open at every
* .ac frequency. Its input is CLKIN's level at the operating point (the sine source's
* 0 V) behind the same 50 ohms, from a source of its own, and its supply VD is set to
* 0 V after the .ac, so that the copy is dead in the transients: driven by the clock
* it cost 6 times the transients' CPU at ff_cold (13 Newton iterations a time point),
* and held at its trip point it was slower still (VETIQ design notes, the clkbuf
* bench's run time)
VCL srcl 0 0
Rsl srcl CLKINL 50
XB VDDV 0 CLKINL A G CKL vetiq_clkbuf_core
Lbrk A G 1e6
Cinj G inj 1
Vac inj 0 dc 0 ac 1
XDL VDDV 0 CKL EN PL0 PL90 PL180 PL270 CKRL vetiq_div4
CckL CKL 0 100f
* the buffer as used, on its own supply VB (ramped for the start-up)
Rs src CLKIN 50
XR VDDB 0 CLKIN CK vetiq_clkbuf
XD VDDB 0 CK EN P0 P90 P180 P270 CKR vetiq_div4
Cck CK 0 100f
.control
set num_threads=1
let tper = 1/1735.68e6

* ---- loop gain T = -v(A)/v(G) ----
ac dec 40 1e3 20e9
let T = -v(A)/v(G)
let tdb = db(T)
let tph = 180/pi*cph(T)
meas ac t0db find tdb at=1e3
meas ac fcross when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
let pm = 180 + phc
let fcm = fcross/1e6
echo "loop_gain_dc_db = $&t0db"
echo "loop_crossover_mhz = $&fcm"
echo "phase_margin_deg = $&pm"
* the loop-gain copy is not part of the transients: its supply off
alter VD dc = 0

* ---- delay's 27.12 MHz ripple sensitivity (the buffer as used) ----
* (numbers kept in control variables: a vector lives in the plot that made it)
let x = vddn
set vnom = "$&x"
let x = 1/1735.68e6
set tper = "$&x"
save CLKIN CK VDDB
alter @VR[sin] = [ 0 0.03 27.12e6 ]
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
alter VB dc = $vnom
alter @Vsrc[sin] = [ 0 0.2 1735.68e6 ]
* 110 ns: from the operating point (no clock current) vf and vo settle with tau 26-33
* ns, and a supply still near VDDC would flatter the swing
tran 5p 110n
meas tran ckmax max v(CK) from=100n to=110n
meas tran ckmin min v(CK) from=100n to=110n
let sw = ckmax - ckmin
echo "amp0p2_ck_swing_v = $&sw"
alter @Vsrc[sin] = [ 0 0.4 1735.68e6 ]

* ---- start-up: VDDC ramp 0 -> vdd in 100 ns, clock running ----
alter VB pwl = [ 0 0 100n $vnom ]
save CK VDDB
tran 10p 150n
wrdata clkbuf_su.txt v(CK) v(VDDB)
.endc
.end
