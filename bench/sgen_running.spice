* VETIQ benches: sgen's two local supplies at their running level, for a bench whose
* figure is the steady state of a transmission (benches phase, ripple): a deck that started them
* where its operating point leaves them (EN = 0, clock still) waited about 60 ns for
* them to settle (time constants about 20 ns) before its first window.
* VDDF (the flip-flops' supply) runs at 0.984 to 0.988 of VDDC at the four corners and
* VDDL (the drivers' supply) at 0.943 (ss_hot) to 0.959 (ff_cold): the mean over a
* carrier cycle 60 to 74 ns after EN, I = +63 (bench phase with the clock path at its
* running level, schematic with the drawn array, sgen third cut, clkbuf with 2 um
* filter channels; runs outside CI, VETIQ design notes, sgen's local supplies started
* at their running level). VDDL's level is taken by the corner's supply: 0.952 at
* 1.8 V, 0.959 at 1.98 V, and 0.947 at 1.62 V, midway between ss_hot and ss_cold.
.ic v(xcore.xsgen.vddf)={0.986*vdd} v(xcore.xsgen.vddl)={vdd*(vdd > 1.9 ? 0.959 : (vdd < 1.7 ? 0.947 : 0.952))}
