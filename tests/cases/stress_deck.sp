* Test case of meas/stress.py: an inverter inside a subcircuit, its input kicked to
* 2.10 V for 100 ps while its supply is 1.80 V. The largest voltage across a 1.8 V
* device is 2.10 V: the nMOS's gate to its source and body, and the pMOS's gate to
* its drain (the output, low then); every other pair stays at or under 1.80 V.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8
+ w = 0.5 l = 0.15  $ parameters written with spaces
.ends inv
vdd vdd 0 1.8
vin in 0 pwl(0 0 1n 0 1.1n 1.8 2n 1.8 2.05n 2.1 2.15n 2.1 2.2n 1.8)
x1 in out vdd 0 inv
c1 out 0 5f
.control
set num_threads=1
save all
tran 5p 3n
write stress.raw
.endc
.end
