* wak_opamp: ground-input common-gate subthreshold op-amp of one active diode.
* SNS  input: the switch drain (M2's source); -0.6 V to 3.3 V
* G    output: the NMOS switch gate, rail to rail (SNS below -Vos -> G high)
* VDD  supply (VOUT in the product), 1.3 to 3.3 V
* VSS  ground and substrate
* IB   bias input: wak_bias sinks 20 nA from the diode-connected XPB
* REF  gate line of the pair (M1's drain); the trim units beside M1 and M2 join it
* X    first-stage output (M2's drain); the trim units beside M2 join it
*
* First stage: M1 (12 units, source VSS, diode-connected) and M2 (7 units, gate REF, source SNS,
* drain X) carry equal currents from the matched loads XP1, XP2. Gates and bodies are shared and
* the input enters at M2's source, so the stage balances where V(SNS) = -(n/m) UT ln(W1/W2).
* In this kit's model the slope factor n exceeds the body factor m: the trim bench at tt read
* 38.5 mV per neper of W1/W2 at 27 C (1.49 UT; 9/4 gave 31.2 mV; design notes), so
* 12/7 gives 20.8 mV at 27 C.
* Second stage: common-source NMOS XN3 (X high -> G low). Its gate sits near REF, so M1 and M2
* and their loads XP1 and XP2 see nearly the same drain voltages at every VDD: no systematic
* offset from channel-length modulation (a PMOS second stage put X 1.4 V above REF and added
* 5 mV, design notes). G's pull-up is XP4, a 48:1 mirror of a replica sense unit M2R
* (like M2, drain to the diode XPD): at balance it carries 48 x 1/7 of a branch, about 45 nA
* (estimated from the ratio, not metered);
* when SNS falls below -Vos it grows exponentially, so G rises from 0 to VDD in microseconds
* with no standing current for it. Miller capacitor XCC from X to G makes the op-amp the
* dominant pole of the switch loop and sets G's fall rate at turn-off (XP2's current / Cc).
* The second stage's gm sets the right-half-plane zero gm3/Cc: with a 16:1 mirror (25 nA) it sat
* near the loop's phase crossover, and the trim bench's 10 uA readings at ss_cold, 1.8 V rang
* (gain margin 3.4 dB with 100 pF on the drain; design notes). 48:1 triples gm3 and the
* feed-forward through XP4, which leads the phase.
*
* Turn-off clamp XNC (G to VSS, gate SNS): below about 1.1 V the PMOS loads cannot lift X, so G
* had no pull-down; it stayed high in both diodes (pumped above VDD by the switch's Cgd), the two
* switches shorted the transducer and the output stalled at 0.77 V from 0 V (startup bench at
* tt, design notes). XNC turns G off whenever the switch's drain is more than a threshold above
* ground, i.e. whenever the diode must block, at any VDD. In regulation it is off: SNS is near
* -Vos while the switch conducts, and it only speeds the end of a turn-off that the op-amp made.
*
* Currents at balance: bias diode 20 nA, two branches of about 6 nA, replica about 1 nA, output
* about 45 nA while the diode conducts: about 80 nA estimated (budget 250 nA at 2.8 V); the
* quiescent bench meters the whole control, 121 nA at tt with both diodes blocking.
.subckt wak_opamp SNS G VDD VSS IB REF X
* Bias diode: 20 nA from wak_bias; W/L 4 x a load's, so each load carries about 5 to 7 nA.
* L = 16, the loads' length, so the ratio holds; subthreshold, Vsg about 0.9 V.
XPB IB IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 ad=12 as=12 pd=33.5 ps=33.5
* Matched loads: 64 um2 each gives sigma(Vt) 1.5 mV (A_VT 12 mV um), about 1.1 mV at the
* input (a load's current error counts as dVt/n). Long L for output resistance (gain).
XP1 REF IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=3 as=3 pd=9.5 ps=9.5
XP2 X IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=3 as=3 pd=9.5 ps=9.5
* Input pair: like units W = 4 um, L = 2 um (8 um2; 7 units on M2 give sigma(Vt) 1.1 mV,
* 12 on M1 give 0.84 mV), deep in subthreshold at 5 nA so the offset is a log of the ratio.
* 12 and 7 units: one added unit moves the offset by 38.5 mV x ln(13/12) = 3.1 mV at most, so
* the trim steps stay near 3 mV (wak_trim).
* M1: 12 units, source VSS, gate and drain REF.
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
* M2: 7 units, gate REF, source SNS, drain X.
XM2a X REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM2b X REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM2c X REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM2d X REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM2e X REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM2f X REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
XM2g X REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
* Second stage pull-down: W/L = 24 puts X about at REF (M2's drain like M1's) at XP4's current.
XN3 G X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 ad=18 as=18 pd=49.5 ps=49.5
* Replica sense unit (not part of the matched ratio): like an M2 unit, drain to the diode XPD.
XM2R Y REF SNS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=3 as=3 pd=9.5 ps=9.5
* Pull-up mirror 1:48: XPD W/L = 0.5, XP4 W/L = 24; L = 2 for both so the ratio holds.
XPD Y Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.75 as=0.75 pd=3.5 ps=3.5
XP4 G Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=36 as=36 pd=97.5 ps=97.5
* Miller capacitor (MIM, 2 fF/um2): sets the op-amp's gain-bandwidth gm(M2)/(2 pi Cc);
* a 22 x 22 um plate gives about 1 pF.
XCC G X sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Turn-off clamp (see above): W/L = 4, a strong pull-down beside XP4, whose current has fallen
* away by then (M2R is off with SNS high); sized by the startup bench, not by a separate run.
XNC G SNS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.5 as=1.5 pd=5.5 ps=5.5
.ends wak_opamp
