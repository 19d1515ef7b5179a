* ==========================================================================================
* wak_opamp.spice: ground-input common-gate subthreshold op-amp
* ==========================================================================================
.subckt wak_opamp SNS G VDD VSS IB REF X DRAIN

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

* Miller capacitor, 0.7 pF: the loop follows the falling current closely enough at the bottom
* code that the gate reaches the kick's level before the zero (1 pF lagged 60 us at ss, 0 C)
XCC  G   X   sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

* ------------------------------------------------------------------------------------------
* Turn-off
* ------------------------------------------------------------------------------------------
* Clamp G whenever the drain is a threshold above ground. The PMOS loads cannot lift X
* below about 1.1 V, so without it both switches short the transducer during start-up.
XNC  G   SNS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.5 as=1.5 pd=5.5 ps=5.5

* Pull G down fast once the switch current reverses. Its reference is a fixed group of six
* M1-like units, so the trip point k ln(7/6), +5 to +6.5 mV over 0 to 70 C, does not move with
* the code; it stays clear of -Vos of the bottom code of a low part at 0 C.
* fixed reference units, mirrored 1:1 onto Z
XMRa ZR  REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XMRb ZR  REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XMRc ZR  REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XMRd ZR  REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XMRe ZR  REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XMRf ZR  REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XPZR ZR  ZR  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=3 as=3 pd=9.5 ps=9.5
XPZ  Z   ZR  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=3 as=3 pd=9.5 ps=9.5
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

* Kick the first stage once the switch current falls to about 1 uA. A replica of the switch,
* gate G and source on the drain, lets WB rise when it passes less than XPW's 60 nA; XNK then
* sends XPK's 200 nA into X, which moves the loop's target 140 mV below -Vos, so G falls at
* 0.3 V/us and the switch is off before the zero. The replica's source is the drain itself, so
* the state is left at once whenever the drain goes deep (at turn-on, or under a forced current).
* Keep the trip below 1 uA: at 3 uA the kicked state could hold the trim test's 10 uA.
XNR  WB  G   DRAIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1   ad=0.375 as=0.375 pd=2.5  ps=2.5
* 3 x IB, only while the replica conducts
XPW  WB  IB  VDD   VDD sky130_fd_pr__pfet_g5v0d10v5 w=12  l=4   ad=9     as=9     pd=25.5 ps=25.5
* 10 x IB, only while G is low and X can take it
XPK  KB  IB  VDD   VDD sky130_fd_pr__pfet_g5v0d10v5 w=16  l=1.6 ad=12    as=12    pd=33.5 ps=33.5
XNK  X   WB  KB    VSS sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 ad=0.75  as=0.75  pd=3.5  ps=3.5

.ends wak_opamp
