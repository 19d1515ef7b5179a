* wak_trim: the trim array of one active diode, like units beside M1 and M2 of wak_opamp.
* REF  pair gate line (M1's drain)      SNS  M2's source (the switch drain)
* X    M2's drain                        VDD, VSS supplies
* T2 T1 T0  trim word, static CMOS levels: s = -4*T2 + 2*T1 + T0; all low = s = 0 = every
*           trim switch off = the hard-wired 12/7 of wak_opamp.
*
* Offset law Vos(s) = k ln(W1(s)/W2(s)), k = 38.5 mV at 27 C (measured on the trim bench at tt,
* 1.49 UT; see wak_opamp), W1/W2 at s = -4..+3: 12/9, 13/9, 14/9, 15/9, 12/7, 13/7, 14/7, 15/7:
*   11.1, 14.2, 17.0, 19.7, 20.8, 23.8, 26.7, 29.3 mV: monotonic, steps 1.1 to 3.1 mV, every
*   code inside 10..32 mV; reach about 9.7 mV down and 8.5 mV up from s = 0 (3 sigma of an
*   untrimmed spread of 3 mV).
* Groups: T0 adds 1 unit and T1 adds 2 units beside M1 (source VSS, gate and drain REF);
* T2 adds 2 units beside M2 (gate REF, source SNS, drain X).
*
* M1 side: the switches are in the units' gates, where no DC current flows: an on unit has its
* gate on REF through a pass switch (no drop in a matched unit's channel path, so no added
* offset); an off unit has its gate tied to VSS, its own source (Vgs = 0).
* M2 side: the units' gates sit on REF for good, like M2's, and the switch is in the drain, in
* series with X. An on unit is in subthreshold saturation (Vds about 0.5 V), so the pass
* switch's few millivolts do not move its current. A gate switch cannot be used here: its
* off-tie (or its pass switch) has SNS on one side, and when SNS falls to -0.6 V it turns on and
* pulls REF down to SNS; the op-amp then settles with G low while the body diode conducts (the
* loop bench at ss_cold found that state, design notes). With the drain switch only gates see
* REF. An off unit's drain floats down to SNS; its pass switch then has Vgs = -V(SNS), below
* 20 mV while the switch conducts, and at SNS = -0.6 V it leaks from X, which only pushes G up,
* the way the loop goes there anyway.
* Pass switches on the M1 side are NMOS: REF sits near 0.5 V, below what a PMOS with its well
* at VDD passes. Gate pass and tie switches: W = 0.5, L = 4 (least leakage from REF when off).
* Drain pass switches: W = 1, L = 1, on with Vgs = VDD - V(X) >= 0.75 V at VDD = 1.3 V.
* Drivers: two inverters per bit from VDD (TkB = not Tk, TkP = Tk), so a pin sees one gate.
.subckt wak_trim REF SNS X VDD VSS T2 T1 T0
* --- bit drivers: inverters W 0.5 / 1 um, L 0.5 um (static levels; only leakage flows)
XI0N T0B T0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
XI0P T0B T0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.75 as=0.75 pd=3.5 ps=3.5
XJ0N T0P T0B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
XJ0P T0P T0B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.75 as=0.75 pd=3.5 ps=3.5
XI1N T1B T1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
XI1P T1B T1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.75 as=0.75 pd=3.5 ps=3.5
XJ1N T1P T1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
XJ1P T1P T1B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.75 as=0.75 pd=3.5 ps=3.5
XI2N T2B T2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
XI2P T2B T2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.75 as=0.75 pd=3.5 ps=3.5
XJ2N T2P T2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.375 as=0.375 pd=2.5 ps=2.5
XJ2P T2P T2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.75 as=0.75 pd=3.5 ps=3.5
* --- T0: 1 unit beside M1 (gate line GA)
XS0 GA T0P REF VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.375 as=0.375 pd=2.5 ps=2.5
XZ0 GA T0B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.375 as=0.375 pd=2.5 ps=2.5
XU0a REF GA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
* --- T1: 2 units beside M1 (gate line GB)
XS1 GB T1P REF VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.375 as=0.375 pd=2.5 ps=2.5
XZ1 GB T1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.375 as=0.375 pd=2.5 ps=2.5
XU1a REF GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XU1b REF GB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
* --- T2: 2 units beside M2 (gates on REF; drain line DC switched to X)
XS2 X T2P DC VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.75 as=0.75 pd=3.5 ps=3.5
XU2a DC REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XU2b DC REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
.ends wak_trim
