* wak_active_diode: one op-amp active diode, the core that is drawn.
* D    switch drain (the transducer terminal)     SNS  op-amp input (joined to D at the top)
* VDD, VSS supplies                               IB   bias input (wak_bias sinks 20 nA)
* T2 T1 T0  trim word (s = -4*T2 + 2*T1 + T0; all low = s = 0)
.subckt wak_active_diode D SNS VDD VSS IB T2 T1 T0
XOA SNS G VDD VSS IB REF X wak_opamp
XTR REF SNS X VDD VSS T2 T1 T0 wak_trim
XSW D G VSS wak_nswitch
* Wire-load estimates (parasitics, not devices): REF runs along the 18 pair and trim units and
* the 3 pass switches, about 120 um of metal 1/2 (~0.1 fF/um): 12 fF; X joins M2, the M2-side
* trim units, XP2, XP3 and the Miller capacitor, about 80 um: 8 fF; G runs from the op-amp to
* the switch fingers, about 60 um: 6 fF.
CWREF REF VSS 12f
CWX X VSS 8f
CWG G VSS 6f
.ends wak_active_diode
