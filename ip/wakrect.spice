* ==========================================================================================
* wakrect.spice: active full-bridge rectifier, top level
* ==========================================================================================
.subckt wakrect ACP ACN VOUT VDD VSS TP2 TP1 TP0 TN2 TN1 TN0

* --- high side -----------------------------------------------------------------------------
XPS   ACP ACN VOUT wak_pswitch

* --- low side: one active diode a terminal, sensing its own drain -------------------------
XADP  ACP ACP VDD VSS IBP TP2 TP1 TP0 wak_active_diode
XADN  ACN ACN VDD VSS IBN TN2 TN1 TN0 wak_active_diode

* --- reference -----------------------------------------------------------------------------
XBIAS VDD VSS IBP IBN wak_bias

* --- estimated wire loads ------------------------------------------------------------------
* bias lines about 150 um of metal 2 across the macro; terminals and VOUT wide buses to pads
CWIBP IBP  VSS 15f
CWIBN IBN  VSS 15f
CWACP ACP  VSS 0.3p
CWACN ACN  VSS 0.3p
CWOUT VOUT VSS 0.3p
.ends wakrect
