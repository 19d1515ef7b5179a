* ==========================================================================================
* wak_opamp.spice: ground-input common-gate subthreshold op-amp
* ==========================================================================================
.subckt wak_opamp SNS G VDD VSS IB REF X

* ------------------------------------------------------------------------------------------
* Bias and loads
* ------------------------------------------------------------------------------------------
* 20 nA from wak_bias; W/L 4 times a load's, L of the loads so the ratio holds
XPB  IB  IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 ad=12 as=12 pd=33.5 ps=33.5
* 64 um2 each for matching, long L for gain
XP1  REF IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4  l=16 ad=3  as=3  pd=9.5  ps=9.5
XP2  X   IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4  l=16 ad=3  as=3  pd=9.5  ps=9.5

* ------------------------------------------------------------------------------------------
* Input pair: 12 / 7 like units, built-in offset k ln(12/7)
* ------------------------------------------------------------------------------------------
* M1: source VSS, diode on REF; 8 um2 units, deep in subthreshold at 5 nA
XM1a REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM1b REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM1c REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM1d REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM1e REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM1f REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM1g REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM1h REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM1i REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM1j REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM1k REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM1l REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5

* M2: gate REF, source SNS, drain X
XM2a X   REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM2b X   REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM2c X   REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM2d X   REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM2e X   REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM2f X   REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM2g X   REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5

* ------------------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------------------
* pull-down: W/L 24 holds X near REF, so both branches see like drain voltages
XN3  G   X   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 ad=18   as=18   pd=49.5 ps=49.5

* pull-up: replica sense unit into a 1:48 mirror, no standing current while blocking
XM2R Y   REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2 ad=3    as=3    pd=9.5  ps=9.5
XPD  Y   Y   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1  l=2 ad=0.75 as=0.75 pd=3.5  ps=3.5
XP4  G   Y   VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=36   as=36   pd=97.5 ps=97.5

* Miller capacitor, 1 pF. Keep it small: a larger one raises the margin at 10 uA but slows
* G's fall at turn-off, and 3.2 pF chattered at ff, 70 C.
XCC  G   X   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ------------------------------------------------------------------------------------------
* Turn-off
* ------------------------------------------------------------------------------------------
* Clamp G whenever the drain is a threshold above ground. The PMOS loads cannot lift X
* below about 1.1 V, so without it both switches short the transducer during start-up.
XNC  G   SNS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.5 as=1.5 pd=5.5 ps=5.5

* Pull G down fast once the switch current reverses: near zero current G otherwise falls
* only at XP2's current over Cc. Half a branch against 7 units trips at SNS = k ln(7/6),
* +5 to +6.5 mV over 0 to 70 C (M1's 12 units carry a whole branch): 6 units tripped at 0 V,
* too near -Vos of the bottom code of a low part at 0 C, and the loop and comparator fought.
* half a branch: two load units in series
XPZa Z   IB  ZS  VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=3 as=3 pd=9.5 ps=9.5
XPZb ZS  IB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=3 as=3 pd=9.5 ps=9.5
* sense units, like M2's
XMZa Z   REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XMZb Z   REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XMZc Z   REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XMZd Z   REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XMZe Z   REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XMZf Z   REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XMZg Z   REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
* pull-down, off while Z sits low in conduction
XNZ  G   Z   VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.5 as=1.5 pd=5.5 ps=5.5

.ends wak_opamp
