* VETIQ block bench clkbuf_supply: the input buffer at a corner's VDDC and at VDDC -/+ 20 mV (DC),
* run by scripts/blockbench.py ($ROOT the project, {vddc} the clock path's supply; the
* margin corners ss_cold_159 and ss_hot_159 put VDDC at the ripple's 1.59 V trough).
* Load as in bench/clkbuf.sp: vetiq_div4 (EN = 0) and 100 fF on CK; CLKIN 1735.68 MHz,
* 0.4 V behind 50 ohms. Prints, at each supply:
* Each supply's transient runs 110 ns and measures its last 6 ns: it starts from an
* operating point with no clock current, and the buffer's local supplies vf and vo
* settle with tau 26-33 ns (fourth cut; 14 ns was enough for the third cut's 13 ns
* filter on vf alone).
*   ck_min_v, ck_max_v  CK's extremes over the last 6 ns (full swing: CK reaches VSS and VDDC)
*   ck_over_mv          ck_max_v - VDDC: CK's overshoot over its supply (at ff_cold's 1.98 V,
*                       CK <= 1.98 V is the thin-oxide limit of div4's and sgen's gates)
*   ck_delay_ps         CLKIN's rising zero crossing -> CK's rising VDDC / 2, 8 periods
*   ck_high_frac        CK's time over VDDC / 2 over its period, 8 periods (rise/fall
*                       balance: the output stage's drop on vo shortens the high time)
*   p_mw                supply power of the buffer and the divider's clock load
*   vf_drop_mv          DC drop across the first three stages' supply filter (VDDC - vf)
*   vo_drop_mv          DC drop across the output stage's supply filter (VDDC - vo)
* and ck_dc_slope_ps_per_v between VDDC -/+ 20 mV (slow VDDC changes; the ripple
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
let x = vcn
set vnom = "$&x"
save CLKIN CK VDDB i(VB) xr.xcore.vf xr.xcore.vo
set k = 1
set badany = 0
foreach vv $vlo $vnom $vhi
  alter VB dc = $vv
  tran 2p 110n
  meas tran ckmin min v(CK) from=104n to=110n
  meas tran ckmax max v(CK) from=104n to=110n
  meas tran ib avg i(VB) from=104n to=110n
  meas tran vfa avg v(xr.xcore.vf) from=104n to=110n
  meas tran voa avg v(xr.xcore.vo) from=104n to=110n
  let th = $vv/2
  let dsum = 0
  let hsum = 0
  let bad = 0
  let tp = $tper
  let n = 0
  while n lt 8
    let tz = (181 + n - 0.25) * $tper
    let tin = 0
    let tck = 0
    meas tran tin when v(CLKIN)=0 rise=1 td=$&tz
    meas tran tck when v(CK)=$&th rise=1 td=$&tin
    let tcf = 0
    meas tran tcf when v(CK)=$&th fall=1 td=$&tck
    let hh = tcf - tck
    if hh le 0
      let bad = 1
    end
    if hh ge tp
      let bad = 1
    end
    let hsum = hsum + hh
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
  let ov = (ckmax - $vv)*1e3
  echo "ck_over_mv = $&ov"
  if bad eq 0
    echo "ck_delay_ps = $&dps"
    let hf = hsum/8/tp
    echo "ck_high_frac = $&hf"
  else
    echo "# no CK delay at $vv V: a CK rising edge is missing"
  end
  echo "p_mw = $&p"
  echo "vf_drop_mv = $&drop"
  let dropo = ($vv - voa)*1e3
  echo "vo_drop_mv = $&dropo"
  let x = $badany + bad
  set badany = "$&x"
  set dly$k = "$&d"
  if $k eq 1
    set k = 2
  else
    set k = 3
  end
end
let sl = ($dly3 - $dly1)/0.04*1e12
let x = $badany
if x eq 0
  echo "ck_dc_slope_ps_per_v = $&sl"
end
.endc
.end
