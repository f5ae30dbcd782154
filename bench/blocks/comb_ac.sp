* VETIQ block bench comb_ac: the combiner's bank alone, small signal at the carrier.
* RFP and RFN held at VDD (as the balun's centre tap holds them) by sources, a 1 V AC
* test voltage on RFP at 433.92 MHz; the trim bits set by static sources (1 = VDD).
* For each code: the bank's capacitance on RFP, C = Im(Y) / w, and its quality factor
* Q = Im(Y) / Re(Y), Y the admittance into RFP. Run by `make comb-ac` at each corner
* (scripts/blockbench.py); the array's drain capacitance adds to C in the circuit.
.include $ROOT/ip/vetiq_comb.spice
.csparam vddn={vdd}
VDD vdd 0 {vdd}
VRP rfp 0 DC {vdd} AC 1
VRN rfn 0 DC {vdd}
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
xcomb 0 vdd rfp rfn t0 t1 t2 t3 vetiq_comb
.control
set num_threads=1
let w = 2*pi*433.92e6
* b = T0 T1 T2 T3 of the code
foreach code 0 7 8 9 15
  if $code = 0
    compose b values 0 0 0 0
  end
  if $code = 7
    compose b values 1 1 1 0
  end
  if $code = 8
    compose b values 0 0 0 1
  end
  if $code = 9
    compose b values 1 0 0 1
  end
  if $code = 15
    compose b values 1 1 1 1
  end
  let x0 = b[0]*vddn
  let x1 = b[1]*vddn
  let x2 = b[2]*vddn
  let x3 = b[3]*vddn
  alter VT0 dc = x0
  alter VT1 dc = x1
  alter VT2 dc = x2
  alter VT3 dc = x3
  ac lin 1 433.92e6 433.92e6
  let y = -i(vrp)
  let c = imag(y)/w*1e12
  let q = imag(y)/real(y)
  echo "comb_c_pf_t$code = $&c"
  echo "comb_q_t$code = $&q"
end
.endc
.end
