* ==============================================================================================
* wak_active_diode.spice: one op-amp active diode, the drawn core
* ==============================================================================================
.subckt wak_active_diode D SNS VDD VSS IB T2 T1 T0

* Sense resistor, SNS to SENSE
* 7 x 0.35 x 13.5 um, 101 kOhm at tt: the sense units' source junctions reach the drain only
* through it, so the switch's drain diode carries the body-diode current; about 10 nA of sense
* branch current across it adds 1 mV of offset, which the trim takes out
XRSa SNS RS1   VSS sky130_fd_pr__res_high_po_0p35 l=13.5
XRSb RS1 RS2   VSS sky130_fd_pr__res_high_po_0p35 l=13.5
XRSc RS2 RS3   VSS sky130_fd_pr__res_high_po_0p35 l=13.5
XRSd RS3 RS4   VSS sky130_fd_pr__res_high_po_0p35 l=13.5
XRSe RS4 RS5   VSS sky130_fd_pr__res_high_po_0p35 l=13.5
XRSf RS5 RS6   VSS sky130_fd_pr__res_high_po_0p35 l=13.5
XRSg RS6 SENSE VSS sky130_fd_pr__res_high_po_0p35 l=13.5

* Op-amp, input SENSE, output G
XOA SENSE G VDD VSS IB REF X D T2B T1P wak_opamp

* Trim array, word T2 T1 T0
XTR REF SENSE X VDD VSS T2 T1 T0 T2B T1P wak_trim

* Low-side switch, drain D
XSW D G VSS wak_nswitch

.ends wak_active_diode
