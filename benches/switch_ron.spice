* switch_ron: on-resistance of one NMOS switch (wak_nswitch) with its gate at the control supply
*
* The design review's budget for the switch (trim codes with a small offset): R_on <= 200 Ohm at
* ss, 0 C and VDD = 1.8 V, where the op-amp's G reaches VDD. The gate is driven from {vdd}
* through 10 kOhm (no DC current flows), the drain forced 10 mV above the source: the switch's
* conduction drop at 50 uA is a few millivolts, deep in triode.
* Figure: ron_ohm = 10 mV over the drain current.
.param vdd=1.8
.include ip/wak_nswitch.spice

VG gs 0 {vdd}
RG gs g 10k
VD d 0 0.01
X1 d g 0 wak_nswitch

.control
set num_threads=1
op
let ron_ohm = 0.01/(-i(vd))
print ron_ohm
.endc
.end
