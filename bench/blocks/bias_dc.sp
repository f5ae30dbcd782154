* VETIQ block bench bias_dc: the bench's replica bias (bench/bias.spice) and one unit
* branch of the array (vetiq_ubr: cascode, data switch, clock switch) with its bit and
* clock on VDD and its drain held at VDD, at DC: VCAS and the unit current, which the
* replica holds near 2 x IREF at every corner (DR-6). Run by `make bias-dc`.
.include $ROOT/bench/bias.spice
.include $ROOT/ip/vetiq_array.spice
VDD vdd 0 {vdd}
xbias vdd 0 vcas vetiq_bias
VD d 0 {vdd}
xu 0 vcas vdd vdd d vetiq_ubr
.control
set num_threads=1
op
let iu = -i(vd)*1e3
let vc = v(vcas)
echo "vcas_v = $&vc"
echo "unit_ma = $&iu"
.endc
.end
