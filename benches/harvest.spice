* harvest: conversion efficiency of wakrect on the transducer bench model
*
* Source: 200 Hz sine of {vpp} peak to peak behind C_P = 25 nF (the piezo's Thevenin form;
* C_P is the only source impedance). Load: C_L = 1 uF in parallel with
* {rload}. VDD wired to VOUT through a 0 V meter; trim pins low through 10 kOhm (s = 0).
* VOUT is preset to the charge balance of a bridge with the budgeted drops and quiescent
* current, V0 = [4 f C_P R (A - V_d) - I_q R] / (1 + 4 f C_P R), A = vpp/2, V_d = 40 mV
* (20 mV NMOS + 20 mV PMOS), I_q = 600 nA; the source starts at its negative peak, the
* instant the ACN half-cycle ends, with C_P holding -(A - V0 - V_d) and the terminals at
* their end-of-conduction levels. nsettle = 20 cycles settle, nmeas = 5 cycles are measured.
* Why 20 and not 5: the output's time constant is C_L / (1/R + 4 f C_P) = 33 ms (6.6 cycles),
* and the macro beats the budget (at tt it settles 29 mV above the budgeted preset), so after
* 5 cycles the output still drifted 10.5 mV over the measured cycles and no efficiency could be
* printed; after 20 cycles a preset error of up to about 80 mV leaves less than 2 mV of drift.
* dv0 (default 0) moves the preset, for the check that a wrong preset is caught (design notes).
*
* Figures (all over the measured cycles):
*  efficiency_pct  energy into the C_L || R_L network over the source's real energy, x 100;
*                  the numerator is the rectifier's output current (VOUT pin less the VDD
*                  draw) times VOUT, so a change of the stored energy counts. Printed only
*                  when abs(drift_mv) <= 2.
*  pload_uw        the numerator over the measured time
*  pin_uw          the source's real energy over the measured time
*  vout_avg_v, vout_min_v, drift_mv (VOUT at the end less VOUT at the start)
*  chatter_count   extra gate turn-ons per cycle: rising crossings of each NMOS switch gate
*                  through 0.5 V (below any corner's threshold), less the one a cycle that
*                  each active diode makes, summed over both diodes
.param vpp=6 rload=95k
.param fsig=200 cp=25n cl=1u vdn=0.02 vdp=0.02 iq=600n
.param nsettle=20 nmeas=5
.param tmeas={nsettle/fsig} tstop={(nsettle+nmeas)/fsig}
.param amp={vpp/2}
.param kb={4*fsig*cp*rload}
.param dv0=0
.param v0={(kb*(amp-vdn-vdp)-iq*rload)/(1+kb)+dv0}

.include ip/wakrect.spice

* transducer: ideal sine behind C_P, starting at its negative peak
VSRC sp acn SIN(0 {amp} {fsig} 0 0 -90)
CP sp acp {cp}

Xdut acp acn out vdd 0 tp2 tp1 tp0 tn2 tn1 tn0 wakrect
* VDD wired to VOUT; the meter carries the control circuitry's draw
VDDM out vdd 0
* trim pins low through 10 kOhm
RTP2 tp2 0 10k
RTP1 tp1 0 10k
RTP0 tp0 0 10k
RTN2 tn2 0 10k
RTN1 tn1 0 10k
RTN0 tn0 0 10k
* the C_L || R_L network behind its meter (the rectifier's output current)
VNET out ld 0
CL ld 0 {cl}
RL ld 0 {rload}
* parameter probes for the control block
VPV0 pv0 0 {v0}
VPTM ptm 0 {tmeas}
VPF pf 0 {fsig}

.tran 1u {tstop} 0 2u
.ic v(ld)={v0} v(out)={v0} v(acp)={-vdn} v(acn)={v0+vdp}

.control
set num_threads=1
save v(ld) v(sp) v(acn) i(vsrc) i(vnet) v(xdut.xadp.g) v(xdut.xadn.g) v(pv0) v(ptm) v(pf)
run
* measured window: the last nmeas cycles
let tm = v(ptm)[0]
let fs = v(pf)[0]
let t = time
let n = length(t)
let w = t[1,n-1] ge tm
let dt = t[1,n-1] - t[0,n-2]
let twin = mean(dt*w)*(n-1)
let ps = -(v(sp)-v(acn))*i(vsrc)
let pl = v(ld)*i(vnet)
let esrc = mean((ps[1,n-1]+ps[0,n-2])/2*dt*w)*(n-1)
let eload = mean((pl[1,n-1]+pl[0,n-2])/2*dt*w)*(n-1)
let vl = v(ld)
let wfirst = w[1,n-2] gt w[0,n-3]
let vstart = mean(vl[2,n-1]*wfirst)*(n-2)
let vend = vl[n-1]
let vwin = vl[1,n-1]
let vavg = mean((vl[1,n-1]+vl[0,n-2])/2*dt*w)*(n-1)/twin
let vlow = vwin*w + 100*(1-w)
let gp = v(xdut.xadp.g) gt 0.5
let gn = v(xdut.xadn.g) gt 0.5
let risep = (gp[1,n-1] gt gp[0,n-2])*w
let risen = (gn[1,n-1] gt gn[0,n-2])*w
let ncyc = floor(twin*fs+0.5)
let pin_uw = esrc/twin*1e6
let pload_uw = eload/twin*1e6
let vout_avg_v = vavg
let vout_min_v = vecmin(vlow)
let drift_mv = (vend-vstart)*1000
let chatter_count = (mean(risep)*(n-1) + mean(risen)*(n-1) - 2*ncyc)/ncyc
let preset_v = v(pv0)[0]
echo "preset of VOUT (charge balance): $&preset_v V"
print pin_uw pload_uw vout_avg_v vout_min_v drift_mv chatter_count
if abs(drift_mv) le 2
  let efficiency_pct = eload/esrc*100
  print efficiency_pct
else
  echo "no efficiency: the output drifted by more than 2 mV over the measured cycles"
end
.endc
.end
