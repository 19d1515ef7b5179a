* ==========================================================================================
* wak_nswitch.spice: low-side NMOS switch of one active diode
* ==========================================================================================
.subckt wak_nswitch D G VSS
* W 30 / L 0.5: R_on 127 ohm at Vgs 1.8 V, ss, 0 C (budget 200; 20 um gave 190, no margin)
* nf 6, 5 um fingers: drains the 3 inner strips, sources 2 inner and 2 end strips
XMN D G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=9 as=13.5 pd=33.6 ps=45.4
.ends wak_nswitch
