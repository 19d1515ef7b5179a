* wakrect: active full-bridge rectifier for a 200 Hz piezoelectric harvester (SKY130, g5v0d10v5).
* High side: the cross-coupled PMOS pair. Low side: two op-amp active diodes with a built-in
* offset of fixed positive polarity, trimmed by a 3-bit two's-complement word each
* (all pins low = s = 0 = the hard-wired nominal ratio). One nanoamp reference biases both.
* The leaf blocks are in ip/wak_*.spice; the benches .include this file and
* ip/wak_active_diode.spice.
*
* ACP, ACN   transducer terminals
* VOUT       rectified output (PMOS sources and n-wells); the storage capacitor is outside
* VDD        control supply, 1.8 to 3.3 V; tied to VOUT in the product
* VSS        ground, NMOS switch sources, substrate
* TP2..TP0   trim word of the active diode on ACP (static VSS/VDD levels)
* TN2..TN0   trim word of the active diode on ACN
.subckt wakrect ACP ACN VOUT VDD VSS TP2 TP1 TP0 TN2 TN1 TN0
XPS  ACP ACN VOUT wak_pswitch
* Each active diode senses its own drain (SNS joined to D at this level).
XADP ACP ACP VDD VSS IBP TP2 TP1 TP0 wak_active_diode
XADN ACN ACN VDD VSS IBN TN2 TN1 TN0 wak_active_diode
XBIAS VDD VSS IBP IBN wak_bias
* Estimated wire loads (parasitics, not devices): the bias lines run about 150 um across the
* macro on metal 2 (about 0.1 fF/um with fringe); the AC terminals and VOUT are wide buses
* to the pads, about 0.3 pF each.
CWIBP IBP VSS 15f
CWIBN IBN VSS 15f
CWACP ACP VSS 0.3p
CWACN ACN VSS 0.3p
CWOUT VOUT VSS 0.3p
.ends wakrect
