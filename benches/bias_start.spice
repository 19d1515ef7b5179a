* bias_start: the reference starts, from a fast and from a slow supply ramp
*
* Two copies in one deck, each wak_bias loaded by both op-amps' bias inputs (two wak_opamp,
* the way the macro connects them, with their inputs at rest: SNS and the trim lines at VSS).
* Copy A's supply ramps from 0 to {vdd} in 10 us, copy B's in 50 ms; each is fed through
* 10 ohm (a supply's source impedance) and starts from 0 V on every node.
* Figures: iref_na, twice: the current into copy A's and copy B's first output (IB1, through
* a 0 V meter in series with the op-amp's bias diode), averaged over 20 us ending 500 us after
* its ramp ends. A dead reference gives picoamps.
.param vdd=2.8
.param tra=10u trb=50m

.include ip/wak_active_diode.spice

* copy A: 10 us ramp
VSA sa 0 PWL(0 0 {tra} {vdd})
RSA sa vdda 10
XBA vdda 0 ia1 ia2 wak_bias
VMA ma1 ia1 0
XOA1 0 ga1 vdda 0 ma1 refa1 xa1 wak_opamp
XOA2 0 ga2 vdda 0 ia2 refa2 xa2 wak_opamp
* copy B: 50 ms ramp
VSB sb 0 PWL(0 0 {trb} {vdd})
RSB sb vddb 10
XBB vddb 0 ib1 ib2 wak_bias
VMB mb1 ib1 0
XOB1 0 gb1 vddb 0 mb1 refb1 xb1 wak_opamp
XOB2 0 gb2 vddb 0 ib2 refb2 xb2 wak_opamp

.tran 1u {trb+600u} 0 10u uic

.control
set num_threads=1
save i(vma) i(vmb) v(vdda) v(vddb) v(xba.su) v(xbb.su)
run
let tra = 10u
let trb = 50m
meas tran ia avg i(vma) from={tra+480u} to={tra+500u}
meas tran ib avg i(vmb) from={trb+480u} to={trb+500u}
let iref_a = ia*1e9
let iref_b = ib*1e9
echo "iref_na = $&iref_a"
echo "iref_na = $&iref_b"
.endc
.end
