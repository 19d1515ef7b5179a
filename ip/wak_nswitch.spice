* ==========================================================================================
* wak_nswitch.spice: low-side NMOS switch of one active diode
* ==========================================================================================
.subckt wak_nswitch D G VSS
* W 45 / L 0.5: R_on about 85 ohm at Vgs 1.8 V, ss, 0 C (budget 200), so the bottom code still
* regulates at the 94 uA peak and G starts its fall from below the rail (30 um saturated there)
* nf 9, 5 um fingers: drains 4 inner strips and one end, sources 4 inner strips and the other end
XMN D G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=45 l=0.5 nf=9 ad=15.75 as=15.75 pd=56.3 ps=56.3
.ends wak_nswitch
