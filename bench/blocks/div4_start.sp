* VETIQ block bench div4_start: the divider's start and order after EN, and CKR's period,
* from the real input buffer; the crossed corners' short div4 deck (scripts/cross.py),
* run by scripts/blockbench.py: $ROOT is the project, {vdd} EN's level (the logic's
* supply), {vddc} the clock path's supply.
* CLKIN 1735.68 MHz 0.4 V behind 50 ohms into vetiq_clkbuf; CK loaded as in vetiq_core
* (30 fF wire) plus 40 fF for sgen's clock input; each phase 8 fF of wire plus 7 fF for
* sgen's two NAND2 inputs; CKR 20 fF of wire plus 10 fF for the logic's clock pin.
* EN rises (100 ps) at 3 ns + k T / 4, k = 0..3 (T = one CK period), one transient each,
* 25 ns long: each writes div4_en<k>.txt for cross.py, which counts the CK edges after EN
* (the first counts) until the phases complete 10, 11, 01, 00 and stay in order
* (row divider_start, limit 10, budget 5), and takes CKR's period and duty.
.include $ROOT/ip/vetiq_clkbuf.spice
.include $ROOT/ip/vetiq_div4.spice

.csparam vdn={vdd}
VDDC vddc 0 {vddc}
VCLK clksrc 0 SIN(0 0.4 1735.68e6)
RCLK clksrc clkin 50
VEN en 0 PWL(0 0 3n 0 3.1n {vdd})
xcb vddc 0 clkin ck vetiq_clkbuf
xd vddc 0 ck en p0 p90 p180 p270 ckr vetiq_div4
* CK: wire (vetiq_core) and sgen's clock input
Cw_ck ck 0 30f
Csg_ck ck 0 40f
* phases: wire (vetiq_core) and sgen's NAND2 inputs
Cp0 p0 0 15f
Cp90 p90 0 15f
Cp180 p180 0 15f
Cp270 p270 0 15f
* CKR: wire and the logic's clock pin
Cckr ckr 0 30f

.control
set num_threads=1
save ck en p0 p90 p180 p270 ckr vddc
let tq = 1/1735.68e6/4
let k = 0
while k lt 4
  let t1 = 3e-9 + k*tq
  let t2 = t1 + 100e-12
  set ts1 = "$&t1"
  set ts2 = "$&t2"
  set kk = "$&k"
  alter @VEN[pwl] = [ 0 0 $ts1 0 $ts2 $&vdn ]
  tran 5p 25n
  wrdata div4_en{$kk}.txt v(ck) v(en) v(p0) v(p90) v(p180) v(p270) v(ckr) v(vddc)
  let k = k + 1
end
.endc
.end
