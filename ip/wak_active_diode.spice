* ==============================================================================================
* wak_active_diode.spice: one op-amp active diode, the drawn core
* ==============================================================================================
.subckt wak_active_diode D SNS VDD VSS IB T2 T1 T0

* Op-amp, input SNS, output G
XOA SNS G VDD VSS IB REF X wak_opamp

* Trim array, word T2 T1 T0
XTR REF SNS X VDD VSS T2 T1 T0 wak_trim

* Low-side switch, drain D
XSW D G VSS wak_nswitch

.ends wak_active_diode
