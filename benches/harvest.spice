* harvest: conversion efficiency of wakrect on the transducer bench model
* ==========================================================================================
* harvest.spice: conversion efficiency on the transducer bench
* ==========================================================================================

* ------------------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------------------
* source, load and budgeted drops
.param vpp=6 rload=95k
.param fsig=200 cp=25n  cl=1u
.param vdn=0.02 vdp=0.02 iq=600n
.param amp={vpp/2}

* preset: charge balance of a bridge with the budgeted drop and draw, moved by dv0
.param kb={4*fsig*cp*rload}
.param dv0=0
.param v0={(kb*(amp-vdn-vdp)-iq*rload)/(1+kb)+dv0}

* Settle 20 cycles, not 5, or three of the output's time constants C_L R / (1 + kb) where
* they are longer: 33 ms is 6.6 cycles at 200 Hz, but 19.8 ms is 7.9 cycles at 400 Hz. Three
* time constants leave less than 2 mV of drift from a preset up to 80 mV off.
.param nsettle=20 nmeas=5
.param ncycle={max(nsettle, ceil(3*cl*rload/(1+kb)*fsig))}
.param tmeas={ncycle/fsig} tstop={(ncycle+nmeas)/fsig}

* trim word of both diodes: s = -4*T2 + 2*T1 + T0
.param trim=0
.param t2={trim < 0 ? 1 : 0}
.param t1={floor((trim + 4*t2)/2)}
.param t0={trim + 4*t2 - 2*t1}

.include ip/wakrect.spice

* ------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------
* transducer, starting at its negative peak, where the ACP diode's conduction ends
VSRC  sp   acn SIN(0 {amp} {fsig} 0 0 -90)
CP    sp   acp {cp}

Xdut acp acn outpin vdd 0 tp2 tp1 tp0 tn2 tn1 tn0 wakrect

* meters: VOUT pin, VDD draw, C_L and R_L network
VOUTM outpin out 0
VDDM  out    vdd 0
VNET  out    ld  0
CL    ld     0   {cl}
RL    ld     0   {rload}

* trim pins through 10 kOhm, at VDD level for a 1
ET2   vt2  0   vdd 0 {t2}
ET1   vt1  0   vdd 0 {t1}
ET0   vt0  0   vdd 0 {t0}
RTP2  vt2  tp2 10k
RTP1  vt1  tp1 10k
RTP0  vt0  tp0 10k
RTN2  vt2  tn2 10k
RTN1  vt1  tn1 10k
RTN0  vt0  tn0 10k

* parameter probes
VPV0  pv0  0   {v0}
VPTM  ptm  0   {tmeas}
VPF   pf   0   {fsig}

* step limit: 5 us moved the charge back at 400 Hz by up to 63% (design notes)
.param tmaxstep=2u
.tran 1u {tstop} 0 {tmaxstep}
.ic v(ld)={v0} v(out)={v0} v(acp)={-vdn} v(acn)={v0+vdp}

* ------------------------------------------------------------------------------------------
* Figures over the measured cycles
* ------------------------------------------------------------------------------------------
.control
set num_threads=1
save v(ld) v(sp) v(acp) v(acn) i(vsrc) i(vnet) i(voutm) v(xdut.xadp.g) v(xdut.xadn.g) v(pv0) v(ptm) v(pf)
run

* measured window
let tm = v(ptm)[0]
let fs = v(pf)[0]
let t = time
let n = length(t)
let w = t[1,n-1] ge tm
let dt = t[1,n-1] - t[0,n-2]
let twin = mean(dt*w)*(n-1)
let ncyc = floor(twin*fs+0.5)

* source and load energy
let ps = -(v(sp)-v(acn))*i(vsrc)
let pl = v(ld)*i(vnet)
let esrc = mean((ps[1,n-1]+ps[0,n-2])/2*dt*w)*(n-1)
let eload = mean((pl[1,n-1]+pl[0,n-2])/2*dt*w)*(n-1)
let pin_uw = esrc/twin*1e6
let pload_uw = eload/twin*1e6

* output level and drift
let vl = v(ld)
let wfirst = w[1,n-2] gt w[0,n-3]
let vstart = mean(vl[2,n-1]*wfirst)*(n-2)
let vend = vl[n-1]
let vwin = vl[1,n-1]
let vlow = vwin*w + 100*(1-w)
let vout_avg_v = mean((vl[1,n-1]+vl[0,n-2])/2*dt*w)*(n-1)/twin
let vout_min_v = vecmin(vlow)
let drift_mv = (vend-vstart)*1000

* extra gate turn-ons per cycle
let gp = v(xdut.xadp.g) gt 0.5
let gn = v(xdut.xadn.g) gt 0.5
let risep = (gp[1,n-1] gt gp[0,n-2])*w
let risen = (gn[1,n-1] gt gn[0,n-2])*w
let chatter_count = (mean(risep)*(n-1) + mean(risen)*(n-1) - 2*ncyc)/ncyc

* backward charge into the VOUT pin
* Take the negative part of each step's mean current, not of each sample: the trapezoidal
* solver rings from step to step by about 20 nA, which would otherwise count as backflow.
let iout = i(voutm)
let istep = (iout[1,n-1]+iout[0,n-2])/2
let iback = -istep*(istep lt 0)
let qback_nc = mean(iback*dt*w)*(n-1)/ncyc*1e9
let iback_peak_ua = vecmax(iback*w)*1e6

* gates and drains for benches/turnoff_lead.py
* The file starts one period before the measured cycles, so that the first turn-off's gate
* fall is in it; the window file gives the measured cycles and the period.
let kwave = floor(n - mean(t ge tm - 1/fs)*n + 0.5)
let wave_t = t[kwave, n-1]
let wave_gp = v(xdut.xadp.g)[kwave, n-1]
let wave_gn = v(xdut.xadn.g)[kwave, n-1]
let wave_dp = v(acp)[kwave, n-1]
let wave_dn = v(acn)[kwave, n-1]
let meas_start_s = tm
let meas_stop_s = t[n-1]
let period_s = 1/fs
print meas_start_s meas_stop_s period_s > turnoff_window.txt
set simplot = $curplot
setplot new
let time = {$simplot}.wave_t
setscale time
let gate_p_v = {$simplot}.wave_gp
let gate_n_v = {$simplot}.wave_gn
let drain_p_v = {$simplot}.wave_dp
let drain_n_v = {$simplot}.wave_dn
set wr_singlescale
set wr_vecnames
wrdata turnoff_wave.txt gate_p_v gate_n_v drain_p_v drain_n_v
setplot $simplot

let preset_v = v(pv0)[0]
echo "preset of VOUT (charge balance): $&preset_v V"
print pin_uw pload_uw vout_avg_v vout_min_v drift_mv chatter_count qback_nc iback_peak_ua
if abs(drift_mv) le 2
  let efficiency_pct = eload/esrc*100
  print efficiency_pct
else
  echo "no efficiency: the output drifted by more than 2 mV over the measured cycles"
end

* turn-off window for doc/plots.py
* The window is resampled at 0.5 us around the ACN gate's first fall in the measured cycles,
* so that the file stays small. With no fall the window is centred 1 ms into those cycles.
let late = t[1,n-1] le t[n-1] - 1m
let falln = (gn[0,n-2] gt gn[1,n-1])*w*late
let toff = vecmin(t[1,n-1]*falln + 1e3*(1-falln))
if toff gt t[n-1]
  let toff = tm + 1m
end
let toff_start = toff - 400u
let toff_stop = toff + 100u
let gate_v = v(xdut.xadn.g)
let drain_v = v(acn)
let bridge_a = -i(vsrc)
set simplot = $curplot
set toff_start = "$&toff_start"
set toff_stop = "$&toff_stop"
setplot new
compose time start=$toff_start stop=$toff_stop lin=1001
setscale time
let gate_v = interpolate({$simplot}.gate_v)
let drain_v = interpolate({$simplot}.drain_v)
let bridge_a = interpolate({$simplot}.bridge_a)
set wr_singlescale
set wr_vecnames
wrdata turn_off.txt gate_v drain_v bridge_a
setplot $simplot
.endc
.end
