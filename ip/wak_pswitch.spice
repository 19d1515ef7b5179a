* ==========================================================================================
* wak_pswitch.spice: cross-coupled PMOS high side of the bridge
* ==========================================================================================
.subckt wak_pswitch ACP ACN VOUT
* Sources and n-wells on VOUT: the drain-to-well junction is the body diode that conducts first.
* W 100 / L 0.5: drop 13.6 mV at 94 uA, 1.8 V, ss, 0 C (budget 30 mV; 50 um gave 27 mV);
* off leakage 19 pA at 3.3 V, 70 C, ff (budget 0.5 nA). nf 10, 10 um fingers.
XMP1 ACP ACN VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=30 as=39 pd=106 ps=128
XMP2 ACN ACP VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=30 as=39 pd=106 ps=128
.ends wak_pswitch
