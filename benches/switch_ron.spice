* switch_ron: on-resistance of the active diode's switch, driven by its op-amp
* ==========================================================================================
* switch_ron.spice: R_on of the NMOS switch at the control supply
* ==========================================================================================
.param vdd=1.8

VDD  vdd  0    {vdd}
* sense held below ground: the op-amp drives G to VDD as in conduction
VSNS sns  0    -0.2
* 10 mV across the switch, deep in triode
VD   d    0    0.01
* op-amp bias at the reference's typical output
IB   ib   0    31n
RIB  ib   0    10G
XDUT d sns vdd 0 ib 0 0 0 wak_active_diode

.control
set num_threads=1
op
let vg = v(xdut.g)
echo "gate at $&vg V"
let ron_ohm = 0.01/(-i(vd))
print ron_ohm
.endc
.end
