* ==========================================================================================
* wak_trim.spice: binary trim array of one active diode
* ==========================================================================================
* Offset Vos(s) = k ln(W1(s)/W2(s)), k = 38.5 mV at 27 C; s = -4*T2 + 2*T1 + T0.
*   s       -4     -3     -2     -1      0      1      2      3
*   W1/W2  12/9   13/9   14/9   15/9   12/7   13/7   14/7   15/7
*   Vos    11.1   14.2   17.0   19.7   20.8   23.8   26.7   29.3  mV at 27 C
.subckt wak_trim REF SNS X VDD VSS T2 T1 T0 T2B T1P

* --- bit drivers ---------------------------------------------------------------------------
* static levels, one gate load a pin; minimum inverters, only leakage flows
XI0N T0B T0  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
XI0P T0B T0  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.75  as=0.75  pd=3.5 ps=3.5
XJ0N T0P T0B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
XJ0P T0P T0B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.75  as=0.75  pd=3.5 ps=3.5
XI1N T1B T1  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
XI1P T1B T1  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.75  as=0.75  pd=3.5 ps=3.5
XJ1N T1P T1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
XJ1P T1P T1B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.75  as=0.75  pd=3.5 ps=3.5
XI2N T2B T2  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
XI2P T2B T2  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.75  as=0.75  pd=3.5 ps=3.5
XJ2N T2P T2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
XJ2P T2P T2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.75  as=0.75  pd=3.5 ps=3.5

* --- T0: one unit beside M1 ----------------------------------------------------------------
* Switched in the gate, where no DC current flows; an off unit has its gate on its source.
* Pass and tie NMOS (REF sits near 0.5 V, below what a PMOS passes): L = 4 for least leakage.
XS0  GA  T0P REF VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.375 as=0.375 pd=2.5 ps=2.5
XZ0  GA  T0B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.375 as=0.375 pd=2.5 ps=2.5
XU0a REF GA  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4   l=2 ad=3     as=3     pd=9.5 ps=9.5

* --- T1: two units beside M1 ---------------------------------------------------------------
XS1  GB  T1P REF VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.375 as=0.375 pd=2.5 ps=2.5
XZ1  GB  T1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.375 as=0.375 pd=2.5 ps=2.5
XU1a REF GB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4   l=2 ad=3     as=3     pd=9.5 ps=9.5
XU1b REF GB  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4   l=2 ad=3     as=3     pd=9.5 ps=9.5

* --- T2: two units beside M2 ---------------------------------------------------------------
* Gates stay on REF and the switch is in the drain: a gate switch would see SNS at -0.6 V and
* join REF to SNS, which latches the diode off. W 1 / L 1 passes X with Vgs >= 0.75 V at 1.3 V.
XS2  X   T2P DC  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=1 ad=0.75  as=0.75  pd=3.5 ps=3.5
XU2a DC  REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4   l=2 ad=3     as=3     pd=9.5 ps=9.5
XU2b DC  REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4   l=2 ad=3     as=3     pd=9.5 ps=9.5
.ends wak_trim
