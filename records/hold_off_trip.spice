* hold_off_trip: supply at which the reference releases the op-amps' bias
* ==========================================================================================
* hold_off_trip.spice: hold-off trip of wak_bias on a slow supply ramp
* ==========================================================================================
* The supply ramps from 0 to 1.6 V in 40 ms, slow against every node of the reference, with
* both op-amps' bias inputs as its load. The trip is where HD, the detector's output, passes
* 0.5 V; VR at that instant is given as a share of its value at the end of the ramp, the law.
.param tramp=40m vend=1.6

VSUP  sup  0    PWL(0 0 {tramp} {vend})
XB    sup  0    ib1 ib2 wak_bias
XD1   0 0 sup 0 ib1 0 0 0 wak_active_diode
XD2   0 0 sup 0 ib2 0 0 0 wak_active_diode

.tran 10u {tramp} 0 20u

.control
set num_threads=1
save v(sup) v(xb.vr) v(xb.hd)
run
let vr_law = v(xb.vr)[length(time)-1]
meas tran trip_vdd_v find v(sup) when v(xb.hd)=0.5 rise=1
meas tran vr_trip find v(xb.vr) when v(xb.hd)=0.5 rise=1
let trip_vr_pct = 100*vr_trip/vr_law
print trip_vdd_v trip_vr_pct
.endc
.end
