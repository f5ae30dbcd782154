* VETIQ block bench balun_ac: the bench's output network alone, small signal at the
* carrier. A differential 1 A AC current into RFP and out of RFN (centre tap at VDD,
* 50 ohms on the secondary): Zdiff = v(RFP) - v(RFN); the power into the drains and
* into the load give the network's loss. Run by `make balun-ac` (scripts/blockbench.py).
.include $ROOT/bench/balun.spice
VDD vdd 0 {vdd}
IP 0 rfp DC 0 AC 1
IN rfn 0 DC 0 AC 1
xbalun rfp rfn vdd out 0 vetiq_balun
RLOAD out 0 50
.control
set num_threads=1
ac lin 1 433.92e6 433.92e6
let z = v(rfp) - v(rfn)
let zr = real(z)
let zi = imag(z)
let rpar = (zr*zr + zi*zi)/zr
let pin = 0.5*zr
let pout = 0.5*(mag(v(out))^2)/50
let loss = 10*log10(pin/pout)
echo "balun_zdiff_re_ohm = $&zr"
echo "balun_zdiff_im_ohm = $&zi"
echo "balun_rpar_ohm = $&rpar"
echo "balun_loss_db = $&loss"
.endc
.end
