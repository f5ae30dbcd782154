*==============================================================================
* vetiq_core -- the VETIQ analog core: the five blocks wired (architecture, Block
* diagram)
*==============================================================================
* Not a listed cell: benches .include it, so that a drawn block's extraction is used
* beneath it. The logic (encoder) is not in here: each bench puts the encoder's
* synthesised netlist, its RTL by d_cosim, or kit tie/buffer cells on SI, SQ, IW*, QW*.
* Loads on nets between blocks are here (wire estimates from the planned floorplan:
* clkbuf beside div4 and sgen, sgen's four pulse lines and 28 data lines running
* 150-300 um to the array, the array's drains to the comb and the pads).
*
* Figures in the blocks' headers come from the project's benches: bench/*.sp, run by
* signoff, and the block benches bench/blocks/*.sp, run by make targets.
*
* Pins: VDD RF supply (comb's bias; the drains get VDD through the balun's centre
*   tap, outside), VDDC clock path, VSS, CLKIN 1735.68 MHz sine, VCAS cascode bias,
*   EN, CKR frame clock out, T0..T3 trim, RFP RFN differential RF out,
*   SI SQ IW0..IW13 QW0..QW13 the launched words from the logic.
* The five blocks' subcircuits come from ip/vetiq_{clkbuf,div4,sgen,array,comb}.spice,
* which signoff supplies to each bench (a drawn block as its extraction).

.subckt vetiq_core VDD VDDC VSS CLKIN VCAS EN CKR T0 T1 T2 T3 RFP RFN SI SQ
+ IW0 IW1 IW2 IW3 IW4 IW5 IW6 IW7 IW8 IW9 IW10 IW11 IW12 IW13
+ QW0 QW1 QW2 QW3 QW4 QW5 QW6 QW7 QW8 QW9 QW10 QW11 QW12 QW13
xclkbuf VDDC VSS CLKIN CK vetiq_clkbuf
xdiv4 VDDC VSS CK EN P0 P90 P180 P270 CKR vetiq_div4
xsgen VDDC VSS CK EN P0 P90 P180 P270 CKR SI SQ
+ IW0 IW1 IW2 IW3 IW4 IW5 IW6 IW7 IW8 IW9 IW10 IW11 IW12 IW13
+ QW0 QW1 QW2 QW3 QW4 QW5 QW6 QW7 QW8 QW9 QW10 QW11 QW12 QW13
+ IP IN QP QN IM0 IM1 IM2 IM3 IM4 IM5 IM6 IL0 IL1 IL2 IL3 IL4 IL5 IL6
+ QM0 QM1 QM2 QM3 QM4 QM5 QM6 QL0 QL1 QL2 QL3 QL4 QL5 QL6 vetiq_sgen
xarray VSS VCAS IP IN QP QN IM0 IM1 IM2 IM3 IM4 IM5 IM6 IL0 IL1 IL2 IL3 IL4 IL5 IL6
+ QM0 QM1 QM2 QM3 QM4 QM5 QM6 QL0 QL1 QL2 QL3 QL4 QL5 QL6 RFP RFN vetiq_array
xcomb VSS VDD RFP RFN T0 T1 T2 T3 vetiq_comb

* wire estimates between blocks
* clkbuf to div4 and sgen, about 150 um of clock wire
Cw_ck   CK   VSS 30f
* div4 to sgen, 40 um each, equal lengths
Cw_p0   P0   VSS 8f
Cw_p90  P90  VSS 8f
Cw_p180 P180 VSS 8f
Cw_p270 P270 VSS 8f
* to the logic's clock pin
Cw_ckr  CKR  VSS 20f
* pulse lines: sgen to the array's clock spine, 300 um each
Cw_ip   IP   VSS 150f
Cw_in   IN   VSS 150f
Cw_qp   QP   VSS 150f
Cw_qn   QN   VSS 150f
* drain bus to the comb and the pad
Cw_rfp  RFP  VSS 100f
Cw_rfn  RFN  VSS 100f
Cw_im0 IM0 VSS 60f
Cw_im1 IM1 VSS 60f
Cw_im2 IM2 VSS 60f
Cw_im3 IM3 VSS 60f
Cw_im4 IM4 VSS 60f
Cw_im5 IM5 VSS 60f
Cw_im6 IM6 VSS 60f
Cw_qm0 QM0 VSS 60f
Cw_qm1 QM1 VSS 60f
Cw_qm2 QM2 VSS 60f
Cw_qm3 QM3 VSS 60f
Cw_qm4 QM4 VSS 60f
Cw_qm5 QM5 VSS 60f
Cw_qm6 QM6 VSS 60f
Cw_il0 IL0 VSS 20f
Cw_il1 IL1 VSS 20f
Cw_il2 IL2 VSS 20f
Cw_il3 IL3 VSS 20f
Cw_il4 IL4 VSS 20f
Cw_il5 IL5 VSS 20f
Cw_il6 IL6 VSS 20f
Cw_ql0 QL0 VSS 20f
Cw_ql1 QL1 VSS 20f
Cw_ql2 QL2 VSS 20f
Cw_ql3 QL3 VSS 20f
Cw_ql4 QL4 VSS 20f
Cw_ql5 QL5 VSS 20f
Cw_ql6 QL6 VSS 20f
.ends vetiq_core
