* VETIQ block bench clkbuf_supply: the input buffer at a corner's VDDC -/+ 20 mV (DC),
* run by scripts/blockbench.py ($ROOT the project, {vddc} the clock path's supply; the
* margin corners ss_cold_159 and ss_hot_159 put VDDC at the ripple's 1.59 V trough).
* Load as in bench/clkbuf.sp: vetiq_div4 (EN = 0) and 100 fF on CK; CLKIN 1735.68 MHz,
* 0.4 V behind 50 ohms. Prints, at each supply:
*   ck_min_v, ck_max_v  CK's extremes over the last 6 ns (full swing: CK reaches VSS and VDDC)
*   ck_delay_ps         CLKIN's rising zero crossing -> CK's rising VDDC / 2, 8 periods
*   p_mw                supply power of the buffer and the divider's clock load
*   vf_drop_mv          DC drop across the buffer's local supply filter (VDDC - vf)
* and ck_dc_slope_ps_per_v between the two supplies (slow VDDC changes; the ripple
* row's 27.12 MHz figure is bench/clkbuf.sp's ck_ripple_ps_per_v).
.include $ROOT/ip/vetiq_clkbuf.spice
.include $ROOT/ip/vetiq_div4.spice
.csparam vcn={vddc}
VB VDDB 0 {vddc}
Vsrc src 0 SIN(0 0.4 1735.68e6)
VEN EN 0 0
Rs src CLKIN 50
XR VDDB 0 CLKIN CK vetiq_clkbuf
XD VDDB 0 CK EN P0 P90 P180 P270 CKR vetiq_div4
Cck CK 0 100f
.control
set num_threads=1
let x = 1/1735.68e6
set tper = "$&x"
let x = vcn - 0.02
set vlo = "$&x"
let x = vcn + 0.02
set vhi = "$&x"
save CLKIN CK VDDB i(VB) xr.xcore.vf
set k = 1
set badany = 0
foreach vv $vlo $vhi
  alter VB dc = $vv
  tran 2p 14n
  meas tran ckmin min v(CK) from=8n to=14n
  meas tran ckmax max v(CK) from=8n to=14n
  meas tran ib avg i(VB) from=8n to=14n
  meas tran vfa avg v(xr.xcore.vf) from=8n to=14n
  let th = $vv/2
  let dsum = 0
  let bad = 0
  let tp = $tper
  let n = 0
  while n lt 8
    let tz = (14 + n - 0.25) * $tper
    let tin = 0
    let tck = 0
    meas tran tin when v(CLKIN)=0 rise=1 td=$&tz
    meas tran tck when v(CK)=$&th rise=1 td=$&tin
    let dd = tck - tin
    if dd le 0
      let bad = 1
    end
    if dd ge tp
      let bad = 1
    end
    let dsum = dsum + dd
    let n = n + 1
  end
  let d = dsum/8
  let dps = d*1e12
  let p = -ib*$vv*1e3
  let drop = ($vv - vfa)*1e3
  echo "vddc_v = $vv"
  echo "ck_min_v = $&ckmin"
  echo "ck_max_v = $&ckmax"
  if bad eq 0
    echo "ck_delay_ps = $&dps"
  else
    echo "# no CK delay at $vv V: a CK rising edge is missing"
  end
  echo "p_mw = $&p"
  echo "vf_drop_mv = $&drop"
  let x = $badany + bad
  set badany = "$&x"
  set dly$k = "$&d"
  set k = 2
end
let sl = ($dly2 - $dly1)/0.04*1e12
let x = $badany
if x eq 0
  echo "ck_dc_slope_ps_per_v = $&sl"
end
.endc
.end
