* VETIQ block bench clkbuf_gain: the input buffer's small-signal gain at the clock
* frequency, stage by stage, with its bias loop closed (run by scripts/blockbench.py;
* $ROOT the project, {vddc} the clock path's supply). It shows why a small input can
* give no CK: CK from 0.2 V (the margin run) needs the chain's gain at 1.7 GHz.
* Load as in bench/clkbuf.sp: vetiq_div4 (EN = 0) and 100 fF on CK; CLKIN behind 50 ohms.
* Prints the operating point of each stage's node and, from .ac at 1735.68 MHz with
* 1 V into the 50 ohm source:
*   gain_a_v      |v(A)|, the part of the source that reaches the first gate
*   gain_stage1   |v(b)| / |v(A)|, the self-biased first inverter
*   gain_stage2   |v(c)| / |v(b)|
*   gain_gp, gain_gn  |v(gp)|, |v(gn)| over |v(c)|, the two third-stage inverters
.include $ROOT/ip/vetiq_clkbuf.spice
.include $ROOT/ip/vetiq_div4.spice
VB VDDB 0 {vddc}
Vsrc src 0 dc 0 ac 1
VEN EN 0 0
Rs src CLKIN 50
XR VDDB 0 CLKIN CK vetiq_clkbuf
XD VDDB 0 CK EN P0 P90 P180 P270 CKR vetiq_div4
Cck CK 0 100f
.control
set num_threads=1
op
let va = v(xr.a)
let vb = v(xr.xcore.b)
let vc = v(xr.xcore.c)
let vgp = v(xr.xcore.gp)
let vgn = v(xr.xcore.gn)
let vvf = v(xr.xcore.vf)
let vvo = v(xr.xcore.vo)
echo "op_a_v = $&va"
echo "op_b_v = $&vb"
echo "op_c_v = $&vc"
echo "op_gp_v = $&vgp"
echo "op_gn_v = $&vgn"
echo "op_vf_v = $&vvf"
echo "op_vo_v = $&vvo"
ac lin 1 1.73568e9 1.73568e9
let ga = mag(v(xr.a))
let g1 = mag(v(xr.xcore.b))/mag(v(xr.a))
let g2 = mag(v(xr.xcore.c))/mag(v(xr.xcore.b))
let gp = mag(v(xr.xcore.gp))/mag(v(xr.xcore.c))
let gn = mag(v(xr.xcore.gn))/mag(v(xr.xcore.c))
echo "gain_a_v = $&ga"
echo "gain_stage1 = $&g1"
echo "gain_stage2 = $&g2"
echo "gain_gp = $&gp"
echo "gain_gn = $&gn"
.endc
.end
