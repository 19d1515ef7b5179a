* quiescent: current drawn by all the control circuitry (both op-amps, both trim arrays, the
* reference) with the input stopped
*
* Set-up: VOUT and VDD held at {vdd} by separate sources, so the VDD source meters the control
* circuitry alone (the switches' leakage goes to the VOUT source). The transducer is stopped:
* C_P = 25 nF between ACP and ACN, nothing driving it. Trim pins low through 10 kOhm (s = 0).
* A transient from the operating point, 20 ms, so that a start-up or a latch that the
* operating point leaves unsettled shows in the current.
* Figure: iq_na = mean current out of the VDD source from 10 ms to 20 ms, in nA.
.param vdd=2.8

.include ip/wak_active_diode.spice
.include ip/wakrect.spice

VOUT out 0 {vdd}
VDD vdd 0 {vdd}
Xdut acp acn out vdd 0 tp2 tp1 tp0 tn2 tn1 tn0 wakrect
CP acp acn 25n
RTP2 tp2 0 10k
RTP1 tp1 0 10k
RTP0 tp0 0 10k
RTN2 tn2 0 10k
RTN1 tn1 0 10k
RTN0 tn0 0 10k

.tran 10u 20m 0 50u

.control
set num_threads=1
save i(vdd) v(acp) v(acn)
run
meas tran ivdd avg i(vdd) from=10m to=20m
let iq_na = -ivdd*1e9
echo "iq_na = $&iq_na"
.endc
.end
