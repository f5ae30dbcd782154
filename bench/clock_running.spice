* VETIQ benches: the clock path as it runs before EN. In use the clock runs before the
* transmitter is enabled, so clkbuf's two local supplies (vf, about 160 ohm into 204 pF;
* vo, about 130 ohm into 204 pF; time constants 26 to 33 ns) sit at their running drop
* when EN rises. A bench starts from an operating point where CLKIN is still, and there
* the two nodes sit elsewhere (at ff_cold vo 130 mV under its running level, from the
* output stage's crossover current at its trip point); the clock path's delay then
* drifts for about 100 ns. These initial conditions start both nodes at their running
* level instead: in the phase bench's runs (tt, ss_cold, ff_cold, schematic with the
* drawn array, fourth-cut clkbuf) vf settled at 0.961-0.964 of VDDC and vo at
* 0.966-0.970 (VETIQ design notes, the clock path started at its running level).
.ic v(xcore.xclkbuf.xcore.vf)={0.962*vdd} v(xcore.xclkbuf.xcore.vo)={0.968*vdd}
