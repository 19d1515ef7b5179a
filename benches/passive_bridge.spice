* ==========================================================================================
* passive_bridge.spice: passive full bridge, the comparison bench part
* ==========================================================================================
* Device lines are copied from ip/wak_pswitch.spice and ip/wak_nswitch.spice with only the
* gates moved: keep them equal to those files, or the comparison no longer holds.
.subckt wak_passive_bridge ACP ACN VOUT VSS

* high side, gates on VOUT
* Each conducts from its terminal one threshold above VOUT, its well junction in parallel.
XMP1 ACP VOUT VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=30 as=39 pd=106 ps=128
XMP2 ACN VOUT VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=30 as=39 pd=106 ps=128

* low side, gates on VSS
* Each conducts from VSS one threshold below VSS, its substrate junction in parallel.
XMN1 ACP VSS  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=30  l=0.5 nf=6  ad=9  as=13.5 pd=33.6 ps=45.4
XMN2 ACN VSS  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=30  l=0.5 nf=6  ad=9  as=13.5 pd=33.6 ps=45.4
.ends wak_passive_bridge
