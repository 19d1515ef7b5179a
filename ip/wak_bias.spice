* ==========================================================================================
* wak_bias.spice: nanoamp beta-multiplier reference with start-up
* ==========================================================================================
* I = (n/m) UT ln(4) / RS in subthreshold: about 27 nA in the core at tt, 20 to 24 nA out.
.subckt wak_bias VDD VSS IB1 IB2

* --- core NMOS -----------------------------------------------------------------------------
* W/L 4 keeps 25 nA deep in subthreshold, so ln(4) sets the current; 16 um2 a unit
XMN1  VN VN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=6 as=6 pd=17.5 ps=17.5
XMN2a VP VN VR  VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=6 as=6 pd=17.5 ps=17.5
XMN2b VP VN VR  VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=6 as=6 pd=17.5 ps=17.5
XMN2c VP VN VR  VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=6 as=6 pd=17.5 ps=17.5
XMN2d VP VN VR  VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=6 as=6 pd=17.5 ps=17.5

* --- degeneration --------------------------------------------------------------------------
* 4 x res_high_po 0.35 x 500 um in series: 2.23 MOhm, set from the bias_start run (1.43 MOhm
* gave 32 nA out, above the op-amps' 20 nA)
XRS1 VR RA  VSS sky130_fd_pr__res_high_po_0p35 l=500
XRS2 RA RB  VSS sky130_fd_pr__res_high_po_0p35 l=500
XRS3 RB RC  VSS sky130_fd_pr__res_high_po_0p35 l=500
XRS4 RC VSS VSS sky130_fd_pr__res_high_po_0p35 l=500

* --- PMOS mirror 1:1 -----------------------------------------------------------------------
* L 4 for output resistance, 32 um2 for matching; W/L 2 keeps Vsg near threshold for 1.3 V
XMP3 VP VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=6 as=6 pd=17.5 ps=17.5
XMP4 VN VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=6 as=6 pd=17.5 ps=17.5

* --- outputs -------------------------------------------------------------------------------
* 3/4 of MN1 each: about 20 nA into each op-amp's bias diode
XMN5 IB1 VN S5  VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=4.5 as=4.5 pd=13.5 ps=13.5
XMN6 IB2 VN S6  VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=4.5 as=4.5 pd=13.5 ps=13.5

* --- start-up ------------------------------------------------------------------------------
* CSU holds SU low while VDD ramps, so MPS1 injects into VN until the core runs; then MPS3
* charges SU to VDD and MPS1 is off. SU follows a collapsing VDD down through MPS3's drain
* junction, so the next ramp starts again. A mirrored pull-down on SU latched (design notes).
* MPS1 W/L 0.42/4: a kick of about a microamp
XMPS1 VN SU VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.32 as=0.32 pd=2.4 ps=2.4
* MPS3 half of MP3
XMPS3 SU VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4    l=4 ad=3    as=3    pd=9.5 ps=9.5
* MIM 10 x 10 um, about 0.2 pF, far above SU's few fF to VDD
XCSU  SU VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* --- hold-off ------------------------------------------------------------------------------
* The outputs are cut while VR is below about 30 mV, where 8 units on VR carry as much as 4 on
* VSS (50 to 62 % of its law): below that the core is starved by its supply, and so are the
* op-amps, which then cannot turn their switches off at the current's zero.
* 16 um2 units for a trip sigma of about 5 mV of VDD; each carries 1/64 of MN1's current
XHA1  HA  VN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.75 as=0.75 pd=3.5 ps=3.5
XHA2  HA  VN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.75 as=0.75 pd=3.5 ps=3.5
XHA3  HA  VN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.75 as=0.75 pd=3.5 ps=3.5
XHA4  HA  VN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.75 as=0.75 pd=3.5 ps=3.5
XHB1  HD  VN VR  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.75 as=0.75 pd=3.5 ps=3.5
XHB2  HD  VN VR  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.75 as=0.75 pd=3.5 ps=3.5
XHB3  HD  VN VR  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.75 as=0.75 pd=3.5 ps=3.5
XHB4  HD  VN VR  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.75 as=0.75 pd=3.5 ps=3.5
XHB5  HD  VN VR  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.75 as=0.75 pd=3.5 ps=3.5
XHB6  HD  VN VR  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.75 as=0.75 pd=3.5 ps=3.5
XHB7  HD  VN VR  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.75 as=0.75 pd=3.5 ps=3.5
XHB8  HD  VN VR  VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.75 as=0.75 pd=3.5 ps=3.5
* 144 um2 mirror; W/L 1 keeps its Vsg below MP3's, so the detector starves after the core
XHPA  HA  HA  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=9 as=9 pd=25.5 ps=25.5
XHPB  HD  HA  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12 ad=9 as=9 pd=25.5 ps=25.5
* output switches in the sources of MN5 and MN6, and IB1, IB2 held at VDD while cut; the
* pull-ups only hold the op-amps' bias gates, so they are weak, which keeps the DC solution
* of the benches' operating points continuous through the trip
XHS5  S5  HD  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=3 as=3 pd=9.5 ps=9.5
XHS6  S6  HD  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=3 as=3 pd=9.5 ps=9.5
XHU1  IB1 HD  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.32 as=0.32 pd=2.4 ps=2.4
XHU2  IB2 HD  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.32 as=0.32 pd=2.4 ps=2.4

* --- estimated wire loads ------------------------------------------------------------------
* VN and VP run about 60 um each between the core and the outputs
CWVN VN VSS 6f
CWVP VP VSS 6f
.ends wak_bias
