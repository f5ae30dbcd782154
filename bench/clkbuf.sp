* VETIQ bench clkbuf: the self-biased input buffer's bias-loop stability and start-up
* (rows clkbuf_stability and clkbuf_startup). Its part of the ripple row and its margin
* to a 0.2 V input are a block bench (bench/blocks/clkbuf_margin.sp, make
* clkbuf-margin), no row gating them: they were three quarters of this bench's CPU.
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
.param amp=0.4
.csparam vddn={vdd}
VB VDDB 0 {vdd}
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
* the loop-gain copy is not part of the transient: its supply off
alter VD dc = 0
let x = vddn
set vnom = "$&x"

* ---- start-up: VDDC ramp 0 -> vdd in 100 ns, clock running ----
alter VB pwl = [ 0 0 100n $vnom ]
save CK VDDB
tran 10p 150n
wrdata clkbuf_su.txt v(CK) v(VDDB)
.endc
.end
