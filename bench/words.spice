* Static or stepped words for the benches that run without the encoder: the sign and
* the 14 thermometer bits of one axis, each through a kit buffer cell (sky130_fd_sc_hd
* buf_2, VDDD), so sgen sees a real cell's drive and edges. The bench ties A* to a
* rail or to a stepped source.
*   S: sign in, SO: sign out; A0..A13 bits in, W0..W13 to IW/QW (W0..W6 LSB
*   thermometer, W7..W13 MSB thermometer).
.subckt vetiq_axis_words VDDD VSS S A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13
+ SO W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13
xs  S   VSS VSS VDDD VDDD SO  sky130_fd_sc_hd__buf_2
x0  A0  VSS VSS VDDD VDDD W0  sky130_fd_sc_hd__buf_2
x1  A1  VSS VSS VDDD VDDD W1  sky130_fd_sc_hd__buf_2
x2  A2  VSS VSS VDDD VDDD W2  sky130_fd_sc_hd__buf_2
x3  A3  VSS VSS VDDD VDDD W3  sky130_fd_sc_hd__buf_2
x4  A4  VSS VSS VDDD VDDD W4  sky130_fd_sc_hd__buf_2
x5  A5  VSS VSS VDDD VDDD W5  sky130_fd_sc_hd__buf_2
x6  A6  VSS VSS VDDD VDDD W6  sky130_fd_sc_hd__buf_2
x7  A7  VSS VSS VDDD VDDD W7  sky130_fd_sc_hd__buf_2
x8  A8  VSS VSS VDDD VDDD W8  sky130_fd_sc_hd__buf_2
x9  A9  VSS VSS VDDD VDDD W9  sky130_fd_sc_hd__buf_2
x10 A10 VSS VSS VDDD VDDD W10 sky130_fd_sc_hd__buf_2
x11 A11 VSS VSS VDDD VDDD W11 sky130_fd_sc_hd__buf_2
x12 A12 VSS VSS VDDD VDDD W12 sky130_fd_sc_hd__buf_2
x13 A13 VSS VSS VDDD VDDD W13 sky130_fd_sc_hd__buf_2
.ends vetiq_axis_words

* The same through kit flip-flops (sky130_fd_sc_hd dfxtp_1) clocked by CKR, as the logic
* launches its words: a bench that steps its codes from a source changes them
* mid-frame, and the flip-flops launch them on CKR's next rising edge.
.subckt vetiq_axis_words_reg VDDD VSS CKR S A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13
+ SO W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13
xs  CKR S   VSS VSS VDDD VDDD SO  sky130_fd_sc_hd__dfxtp_1
x0  CKR A0  VSS VSS VDDD VDDD W0  sky130_fd_sc_hd__dfxtp_1
x1  CKR A1  VSS VSS VDDD VDDD W1  sky130_fd_sc_hd__dfxtp_1
x2  CKR A2  VSS VSS VDDD VDDD W2  sky130_fd_sc_hd__dfxtp_1
x3  CKR A3  VSS VSS VDDD VDDD W3  sky130_fd_sc_hd__dfxtp_1
x4  CKR A4  VSS VSS VDDD VDDD W4  sky130_fd_sc_hd__dfxtp_1
x5  CKR A5  VSS VSS VDDD VDDD W5  sky130_fd_sc_hd__dfxtp_1
x6  CKR A6  VSS VSS VDDD VDDD W6  sky130_fd_sc_hd__dfxtp_1
x7  CKR A7  VSS VSS VDDD VDDD W7  sky130_fd_sc_hd__dfxtp_1
x8  CKR A8  VSS VSS VDDD VDDD W8  sky130_fd_sc_hd__dfxtp_1
x9  CKR A9  VSS VSS VDDD VDDD W9  sky130_fd_sc_hd__dfxtp_1
x10 CKR A10 VSS VSS VDDD VDDD W10 sky130_fd_sc_hd__dfxtp_1
x11 CKR A11 VSS VSS VDDD VDDD W11 sky130_fd_sc_hd__dfxtp_1
x12 CKR A12 VSS VSS VDDD VDDD W12 sky130_fd_sc_hd__dfxtp_1
x13 CKR A13 VSS VSS VDDD VDDD W13 sky130_fd_sc_hd__dfxtp_1
.ends vetiq_axis_words_reg
