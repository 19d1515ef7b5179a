* bias_start: the reference starts, from a fast and from a slow supply ramp
* ==========================================================================================
* bias_start.spice: reference start-up under both active diodes
* ==========================================================================================
.param vdd=2.8
.param tra=10u trb=50m

* --- copy A: 10 us ramp --------------------------------------------------------------------
* supply through 10 ohm, every node from 0 V
VSA  sa   0    PWL(0 0 {tra} {vdd})
RSA  sa   vdda 10
* reference, its first output metered
XBA  vdda 0    ia1 ia2 wak_bias
VMA  ma1  ia1  0
* two active diodes at rest
XDA1 0 0 vdda 0 ma1 0 0 0 wak_active_diode
XDA2 0 0 vdda 0 ia2 0 0 0 wak_active_diode

* --- copy B: 50 ms ramp --------------------------------------------------------------------
* supply through 10 ohm, every node from 0 V
VSB  sb   0    PWL(0 0 {trb} {vdd})
RSB  sb   vddb 10
* reference, its first output metered
XBB  vddb 0    ib1 ib2 wak_bias
VMB  mb1  ib1  0
* two active diodes at rest
XDB1 0 0 vddb 0 mb1 0 0 0 wak_active_diode
XDB2 0 0 vddb 0 ib2 0 0 0 wak_active_diode

.tran 1u {trb+600u} 0 10u uic

.control
set num_threads=1
save i(vma) i(vmb) v(vdda) v(vddb)
run
let tra = 10u
let trb = 50m
* first output, 20 us ending 500 us after each ramp
meas tran ia avg i(vma) from={tra+480u} to={tra+500u}
meas tran ib avg i(vmb) from={trb+480u} to={trb+500u}
let iref_a = ia*1e9
let iref_b = ib*1e9
echo "iref_na = $&iref_a"
echo "iref_na = $&iref_b"
.endc
.end
