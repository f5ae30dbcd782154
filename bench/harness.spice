* VETIQ bench harness: what surrounds the IP in every bench (architecture, Bias, Balun).
* Included at the top level of a deck, which adds VDDC, EN, the core and the logic.
*   VRF   RF supply: the balun's centre tap and the comb (the IP's VDD pin)
*   VDDD  logic supply
*   VBIAS the replica bias's supply (bench; its power is counted with the IP's)
*   CLKIN 1735.68 MHz sine, 0.4 V amplitude open circuit, behind 50 ohms
*   the balun (1:2, k 0.8, Q 8) into 50 ohms; the trim T = 1000 through a kit tie cell,
*   the code chosen once at tt and held at every corner
.include bench/bias.spice
.include bench/balun.spice
.include build/rtl/hd_cells.spice
.include bench/words.spice
.include ip/vetiq_core.spice

VRF   vdd   0 {vdd}
VDDD  vddd  0 {vdd}
VBIAS vddb  0 {vdd}
VCLK  clksrc 0 SIN(0 0.4 1735.68e6)
RCLK  clksrc clkin 50
xbias vddb 0 vcas vetiq_bias
xbalun rfp rfn vdd out 0 vetiq_balun
RLOAD out 0 50
* trim: T3 = 1, T2..T0 = 0 (code 8, mid-range)
xtie_t 0 0 vddd vddd t_hi t_lo sky130_fd_sc_hd__conb_1
