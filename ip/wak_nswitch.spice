* wak_nswitch: low-side NMOS switch of one active diode.
* D   drain: the transducer terminal (about -0.6 V to VOUT + 0.6 V)
* G   gate, driven rail to rail by wak_opamp
* VSS source and body (substrate)
*
* Sizes:
*  - W = 30 um, L = 0.5 um: R_on = 127 ohm at Vgs = 1.8 V, ss, 0 C (budget 200 ohm; the lowest
*    code, 10.5 mV over 50 uA, needs below 210 ohm); 20 um gave 190 ohm, no margin for wiring.
*    Wider would only add gate load on the op-amp and leakage.
*  - L = 0.5 um: the g5v0d10v5 minimum; the switch is set by R_on, not by matching.
*  - nf = 6 (5 um fingers): drains are the 3 inner strips (0.6 um x 5 um):
*    ad = 3 x 3 = 9 um2, pd = 3 x 2 x (5 + 0.6) = 33.6 um; sources are 2 inner strips and 2 end
*    strips (0.75 um): as = 2 x 3 + 2 x 3.75 = 13.5 um2, ps = 2 x 11.2 + 2 x 11.5 = 45.4 um.
.subckt wak_nswitch D G VSS
XMN D G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=9 as=13.5 pd=33.6 ps=45.4
.ends wak_nswitch
