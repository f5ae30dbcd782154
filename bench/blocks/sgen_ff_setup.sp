* VETIQ block bench sgen_ff_setup: setup and hold of sgen's retiming flip-flop
*
* Run by scripts/sgen_margins.py (through scripts/blockbench.py) at each corner. One
* vetiq_sgen_rff on VDDC - 20 mV, its D from a vetiq_sgen_nor2f (sgen's seed gate, one
* input held low; it drives like the R inverters that feed the other line flip-flops),
* CK a 1735.68/2 MHz square wave shaped by two of sgen's inverters into the flip-flop
* and 30 fF. D's source steps once a CK period at an
* offset from CK's rising edge that the script sweeps (@DPWL@: time-value pairs). The
* script reads CK -> R for each edge; setup time = the smallest D-to-CK time at which
* R is right and CK -> R is at most 10 % over its value with D long settled; hold time
* likewise for a D that changes after the edge.
.include $ROOT/ip/vetiq_sgen.spice
VDDC vddc 0 {vddc}
* the flip-flop's local supply: VDDF sits about 20 mV under VDDC in sgen (its RC filter)
VDDF vddf 0 {vddc-0.02}
VCKS cks 0 PULSE(0 {vddc} 1n 40p 40p 1112p 2304.6p)
xck1 cks ckb vddc 0 vetiq_sgen_inv2
xck2 ckb ck vddc 0 vetiq_sgen_inv4
Cck ck 0 30f
VDS ds 0 PWL(@DPWL@)
xd ds 0 d vddf 0 vetiq_sgen_nor2f
xff d ck r s vddf 0 vetiq_sgen_rff
* load on R and S as in sgen: two AOI22 B inputs, a strobe gate and the next D on R, a
* sign-strobe input on S
xl1 0 r 0 0 rl1 vddf 0 vetiq_sgen_aoi
xl2 0 r 0 0 rl2 vddf 0 vetiq_sgen_aoi
xl3 vddc r ll llb vddc 0 vetiq_sgen_strobe
xl4 s vddf 0 vetiq_sgen_dloads
xl5 r vddf 0 vetiq_sgen_dloadff
.control
set num_threads=1
save v(ck) v(d) v(r)
tran 5p @TSTOP@
wrdata sgen_ff_setup.txt v(ck) v(d) v(r)
.endc
.end
