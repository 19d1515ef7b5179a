* ==========================================================================================
* wak_opamp.spice: ground-input common-gate subthreshold op-amp
* ==========================================================================================
.subckt wak_opamp SNS G VDD VSS IB REF X DRAIN T2B T1P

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
XPD  Y   Y   UP  VDD sky130_fd_pr__pfet_g5v0d10v5 w=1  l=2 ad=0.75 as=0.75 pd=3.5  ps=3.5
XP4  G   Y   UP  VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=36   as=36   pd=97.5 ps=97.5

* Miller capacitor by code: 0.7 pF, and 0.22 pF at s = -4 and -3. The drain pole I/(2 pi Vos C_P)
* sits highest at the low codes, so they keep their margin with the faster loop that lets the
* gate follow the falling current there; 0.7 pF everywhere lagged the zero by 88 us at ss, 0 C.
XCCA G   X   sky130_fd_pr__cap_mim_m3_1 w=10.5  l=10.5
XCCB G   CB  sky130_fd_pr__cap_mim_m3_1 w=15.25 l=15.25
* CB joined to X unless s = -4 or -3 (T2 high, T1 low); W 1 / L 0.5 puts its zero far above
XSCA CB  T2B X   VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.75 as=0.75 pd=3.5 ps=3.5
XSCB CB  T1P X   VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.75 as=0.75 pd=3.5 ps=3.5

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

* Kick the first stage once the switch current falls to 1 to 3.5 uA: the replica XNR then passes
* less than XPW's current, WB rises, XNK sends 200 nA into X (the loop's target moves 140 mV below
* -Vos) and XNG pulls G down. The replica's source is the drain, so a deep drain (turn-on) ends
* the kick; its other end WR is held at ground, so it reads the switch current at the switch's own
* drain voltage, also when the loop lags, and a forced current cannot hold a kicked state.
* W/L 3 sets the trip; L 0.75 near the switch's 0.5 keeps the ratio over the corners; 6.3 mV sigma
XNR  WR  G   DRAIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=0.75 ad=1.69 as=1.69 pd=6    ps=6
* cascode: XNB's Vgs at one unit's current sets WR near ground at the trip
XNWa WB  WC  WR    VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4    ad=1.5  as=1.5  pd=5.5  ps=5.5
XNWb WB  WC  WR    VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4    ad=1.5  as=1.5  pd=5.5  ps=5.5
XNWc WB  WC  WR    VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4    ad=1.5  as=1.5  pd=5.5  ps=5.5
XNWd WB  WC  WR    VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4    ad=1.5  as=1.5  pd=5.5  ps=5.5
* four XNW units, two in series twice: one unit's W/L and short-channel law, half its sigma,
* since a millivolt of WR is a tenth of the drain's -Vos at the trip
XNBa WC  WC  NB    VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4    ad=1.5  as=1.5  pd=5.5  ps=5.5
XNBb WC  WC  NB    VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4    ad=1.5  as=1.5  pd=5.5  ps=5.5
XNBc NB  WC  VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4    ad=1.5  as=1.5  pd=5.5  ps=5.5
XNBd NB  WC  VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4    ad=1.5  as=1.5  pd=5.5  ps=5.5
* one unit from IB, the cascode's only standing current
XPC  WC  IB  VDD   VDD sky130_fd_pr__pfet_g5v0d10v5 w=4    l=4    ad=3    as=3    pd=9.5  ps=9.5
* four units like XPC, flowing only while the replica conducts
XPWa WB  IB  VDD   VDD sky130_fd_pr__pfet_g5v0d10v5 w=4    l=4    ad=3    as=3    pd=9.5  ps=9.5
XPWb WB  IB  VDD   VDD sky130_fd_pr__pfet_g5v0d10v5 w=4    l=4    ad=3    as=3    pd=9.5  ps=9.5
XPWc WB  IB  VDD   VDD sky130_fd_pr__pfet_g5v0d10v5 w=4    l=4    ad=3    as=3    pd=9.5  ps=9.5
XPWd WB  IB  VDD   VDD sky130_fd_pr__pfet_g5v0d10v5 w=4    l=4    ad=3    as=3    pd=9.5  ps=9.5
* 10 x IB, only while G is low and X can take it
XPK  KB  IB  VDD   VDD sky130_fd_pr__pfet_g5v0d10v5 w=16   l=1.6  ad=12   as=12   pd=33.5 ps=33.5
XND  KD  ZD  KB    VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.75 as=0.75 pd=3.5  ps=3.5
XNK  X   WB  KD    VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.75 as=0.75 pd=3.5  ps=3.5
* G pulled from about 0.6 V of WB, where XNK over X is still off, so the trip regenerates at once
XNG  G   WB  GK    VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.75 as=0.75 pd=3.5  ps=3.5
XNH  GK  ZD  VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.75 as=0.75 pd=3.5  ps=3.5

* The kick holds only while the drain stays above k ln(1/6), -63 to -79 mV over 0 to 70 C: one
* sense unit against the comparator's mirror, so a body diode's drop at turn-on ends it.
XPZD ZD  ZR  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=3 as=3 pd=9.5 ps=9.5
XMD  ZD  REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2  ad=3 as=3 pd=9.5 ps=9.5

* ------------------------------------------------------------------------------------------
* Hold-off
* ------------------------------------------------------------------------------------------
* The pull-up's mirror draws through a source on IB, so with the reference cut (IB at VDD)
* nothing lifts the gate. W/L 64 against XPB's 1 still slews G to VDD in about 1 us.
XPL  UP  IB  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=24 as=24 pd=65.5 ps=65.5

* Hold G at VSS while the reference is cut and the drain conducts through its body diode:
* otherwise X, drawn below ground by the sense units, pulls G down through the Miller
* capacitor and the switch's channel stops sharing the body diode's current.
* XNN (gate on VSS) draws current while SNS is below ground; XPH mirrors it 80:1 from IB,
* which sits at VDD only while cut, so running its source is a PMOS threshold too low.
XNN  NR  VSS SNS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=4   ad=0.375 as=0.375 pd=2.5 ps=2.5
XPN  NR  NR  VDD   VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=8   ad=0.375 as=0.375 pd=2.5 ps=2.5
XPH  H   NR  IB    VDD sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1   ad=3     as=3     pd=9.5 ps=9.5
* H keeps its charge through the cut state and is released by an M1-like unit once REF is up
XNHD H   REF VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2   ad=3     as=3     pd=9.5 ps=9.5
XNHC G   H   VSS   VSS sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=3     as=3     pd=9.5 ps=9.5

.ends wak_opamp
