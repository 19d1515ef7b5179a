* reverse: mean reverse current of wakrect from a held output, input stopped
*
* VOUT and VDD held at {vdd} by two sources, so that the control circuitry's own draw (from
* VDD) stays out of the figure; the transducer is stopped, leaving C_P = 25 nF between ACP
* and ACN; trim pins low through 10 kOhm. Two copies, one for each end-of-conduction state:
*  copy 1: ACP has just conducted: ACP at VOUT + 20 mV, ACN at -20 mV (C_P charged to VOUT);
*  copy 2: ACN has just conducted: the mirror image.
* From there a source-free transient of 6 s. The sense branches of the op-amps displace their
* current through C_P while the terminals relax, as C_P UT / t (about 0.2 nA at 3 s, so 3 s
* would read that tail); 6 s leaves C_P UT ln(6/5) = 0.13 nA in the last second at 70 C.
* Over the last second (5 to 6 s), each copy prints
*  reverse_na  mean current out of its VOUT source (positive: drawn from the output, the
*              reverse current through the switches), printed only when settle_na <= 0.2
*  settle_na   C_P abs(d(V_ACP - V_ACN)/dt) averaged over that second: the current still
*              displaced through C_P
.param cp=25n vdrop=0.02 tsim=6 tavg=1

.include ip/wak_active_diode.spice
.include ip/wakrect.spice

* --- copy 1: ACP just conducted ---
CP1 acp1 acn1 {cp}
X1 acp1 acn1 out1 vdd1 0 ta2 ta1 ta0 ta2 ta1 ta0 wakrect
VOUT1 out1 0 {vdd}
VDD1 vdd1 0 {vdd}
RTA2 ta2 0 10k
RTA1 ta1 0 10k
RTA0 ta0 0 10k

* --- copy 2: ACN just conducted ---
CP2 acp2 acn2 {cp}
X2 acp2 acn2 out2 vdd2 0 tb2 tb1 tb0 tb2 tb1 tb0 wakrect
VOUT2 out2 0 {vdd}
VDD2 vdd2 0 {vdd}
RTB2 tb2 0 10k
RTB1 tb1 0 10k
RTB0 tb0 0 10k

.ic v(acp1)={vdd+vdrop} v(acn1)={-vdrop} v(acp2)={-vdrop} v(acn2)={vdd+vdrop}

.control
set num_threads=1
save v(acp1) v(acn1) v(acp2) v(acn2) i(vout1) i(vout2)
tran 1m 6 0 5m
let t = time
let n = length(t)
let w = t[1,n-1] ge 5
let wfirst = w[1,n-2] gt w[0,n-3]
let dt = t[1,n-1] - t[0,n-2]
let twin = mean(dt*w)*(n-1)
* current drawn from each VOUT source (ngspice's i() is the current into its + node)
let ir1 = -i(vout1)
let ir2 = -i(vout2)
let va1 = v(acp1) - v(acn1)
let va2 = v(acp2) - v(acn2)
let q1 = mean((ir1[1,n-1]+ir1[0,n-2])/2*dt*w)*(n-1)
let q2 = mean((ir2[1,n-1]+ir2[0,n-2])/2*dt*w)*(n-1)
let vs1 = mean(va1[2,n-1]*wfirst)*(n-2)
let vs2 = mean(va2[2,n-1]*wfirst)*(n-2)
let settle1 = 25n*abs(va1[n-1]-vs1)/twin*1e9
let settle2 = 25n*abs(va2[n-1]-vs2)/twin*1e9
let rev1 = q1/twin*1e9
let rev2 = q2/twin*1e9
echo "state 1: ACP just conducted"
let settle_na = settle1
print settle_na
if settle1 le 0.2
  let reverse_na = rev1
  print reverse_na
else
  echo "no reverse current: C_P still displaces more than 0.2 nA"
end
echo "state 2: ACN just conducted"
let settle_na = settle2
print settle_na
if settle2 le 0.2
  let reverse_na = rev2
  print reverse_na
else
  echo "no reverse current: C_P still displaces more than 0.2 nA"
end
.endc
.end
