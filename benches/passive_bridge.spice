* wak_passive_bridge: the comparison of the versus_passive bench, the conventional passive full
* bridge built from the same four switch devices as the macro, each diode-connected.
* Bench part, not IP: it is included by the benches, never by the macro.
*
* High side: the two PMOS of ip/wak_pswitch.spice (device lines copied from that file: keep
* them equal to it), each with gate and drain on VOUT and n-well on VOUT as in the macro, so
* each conducts from its terminal (the source) to VOUT one threshold above VOUT, with the
* source-to-well junction in parallel as in the macro.
* Low side: the NMOS of ip/wak_nswitch.spice (device line copied from that file: keep it
* equal to it), drain on the terminal and source on VSS as in the macro, gate on VSS, so it
* conducts from VSS into a terminal one threshold below VSS, with the terminal-to-substrate
* junction in parallel as in the macro.
.subckt wak_passive_bridge ACP ACN VOUT VSS
* copied from ip/wak_pswitch.spice (W = 100 um, L = 0.5 um, nf = 10), gate moved to VOUT
XMP1 ACP VOUT VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=30 as=39 pd=106 ps=128
XMP2 ACN VOUT VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=30 as=39 pd=106 ps=128
* copied from ip/wak_nswitch.spice (W = 30 um, L = 0.5 um, nf = 6), gate moved from G to VSS
XMN1 ACP VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=9 as=13.5 pd=33.6 ps=45.4
XMN2 ACN VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=6 ad=9 as=13.5 pd=33.6 ps=45.4
.ends wak_passive_bridge
