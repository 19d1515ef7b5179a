* wak_pswitch: high side of the bridge, a cross-coupled pair of g5v0d10v5 PMOS switches.
* MP1 connects ACP to VOUT while ACN is low; MP2 connects ACN to VOUT while ACP is low.
* Sources and n-wells (bodies) on VOUT, so each drain-to-well junction is the body diode that
* conducts first when a terminal rises above VOUT before the other has fallen.
*
* Sizes (one DC run at each end of the budget, outside CI):
*  - W = 100 um, L = 0.5 um: drop 13.6 mV at 94 uA, VOUT = 1.8 V, ss, 0 C (budget 30 mV;
*    50 um gave 27 mV, no margin for the wire); off leakage 19 pA at 3.3 V, 70 C, ff
*    (budget 0.5 nA), so width is cheap here. Gate load on the other terminal is about
*    0.15 pF, negligible beside the 25 nF source.
*  - L = 0.5 um: the g5v0d10v5 minimum; the drop is set by R_on, not by matching.
*  - nf = 10 (10 um fingers): drains are the 5 inner strips (0.6 um wide, 10 um long):
*    ad = 5 x 10 x 0.6 = 30 um2, pd = 5 x 2 x (10 + 0.6) = 106 um; sources are the 4 inner
*    and 2 end strips (0.75 um): as = 4 x 6 + 2 x 7.5 = 39 um2, ps = 84.8 + 43 = 128 um.
.subckt wak_pswitch ACP ACN VOUT
XMP1 ACP ACN VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=30 as=39 pd=106 ps=128
XMP2 ACN ACP VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=30 as=39 pd=106 ps=128
.ends wak_pswitch
