* startup: input cycles for wakrect to bring its output from 0 V to 90% of its final value
* ==========================================================================================
* startup.spice: start-up from 0 V against a preset copy
* ==========================================================================================
.param vpp=6 rload=95k
.param fsig=200 cp=25n cl=1u vdn=0.02 vdp=0.02 iq=600n
.param amp={vpp/2}
.param kb={4*fsig*cp*rload}
.param v0={(kb*(amp-vdn-vdp)-iq*rload)/(1+kb)}

* checkpoint and end of the run, in input cycles
.param ncheck=20 nmax=40
.csparam fsig={fsig}
.csparam tcheck={ncheck/fsig}
.csparam tmax={nmax/fsig}
* step limit: 5 us gave cycles_to_90 within 0.001 cycle of 2 us (design notes)
.param tmaxstep=5u
.csparam tmaxstep={tmaxstep}

.include ip/wakrect.spice

* --- copy Z: from 0 V ---
VSRCZ spz acnz SIN(0 {amp} {fsig} 0 0 0)
CPZ spz acpz {cp}
XZ acpz acnz outz outz 0 tz2 tz1 tz0 tz2 tz1 tz0 wakrect
RTZ2 tz2 0 10k
RTZ1 tz1 0 10k
RTZ0 tz0 0 10k
CLZ outz 0 {cl}
RLZ outz 0 {rload}

* --- copy P: preset to the charge balance ---
* Copy P's mean output over its last two cycles is the target, so a part that stalls in its
* passive phase is held to where it should end.
VSRCP spp acnp SIN(0 {amp} {fsig} 0 0 -90)
CPP spp acpp {cp}
XP acpp acnp outp outp 0 tq2 tq1 tq0 tq2 tq1 tq0 wakrect
RTQ2 tq2 0 10k
RTQ1 tq1 0 10k
RTQ0 tq0 0 10k
CLP outp 0 {cl}
RLP outp 0 {rload}

.ic v(outz)=0 v(acpz)=0 v(acnz)=0
.ic v(outp)={v0} v(acpp)={-vdn} v(acnp)={v0+vdp}

.control
set num_threads=1
save v(outz) v(outp) v(acnz) v(xz.xadn.sense) i(vsrcz)
let fs = fsig
let t_check = tcheck
let t_max = tmax

* The run halts at the checkpoint and at each cycle after it. It stops once copy P has settled
* (its last cycle within 0.5 mV of the one before) and the crossing can no longer move: copy Z
* reaches 90% of P's output within 0.05 cycle for any steady output within ten times P's last
* change of its present one (that bound holds for output time constants up to 10 cycles; this
* bench's is 6.6). Otherwise it runs to the end.
stop when time > $&t_check
let t_step_max = tmaxstep
tran 1u $&t_max 0 $&t_step_max
let decided = 0
let halts = 0
while decided eq 0
  delete all
  let t = time
  let n = length(t)
  let tend = t[n-1]
  let dt = t[1,n-1] - t[0,n-2]
  let wlast = t[1,n-1] ge tend - 1/fs
  let wprev = (t[1,n-1] ge tend - 2/fs) * (1 - wlast)
  let vp = v(outp)
  let vpstep = (vp[1,n-1]+vp[0,n-2])/2*dt
  let vlast = mean(vpstep*wlast)/mean(dt*wlast)
  let vprev = mean(vpstep*wprev)/mean(dt*wprev)
  let target = (vlast + vprev)/2
  let settle_mv = (vlast - vprev)*1000
  let band = 10*abs(vlast - vprev)
  let vz = v(outz)
  let above = vz ge 0.9*target
  let above_low = vz ge 0.9*(target - band)
  let above_high = vz ge 0.9*(target + band)
  let tfirst = vecmin(t*above + 1e3*(1-above))
  let tfirst_low = vecmin(t*above_low + 1e3*(1-above_low))
  let tfirst_high = vecmin(t*above_high + 1e3*(1-above_high))
  let steady = abs(settle_mv) le 0.5
  let reached = tfirst lt 1e2
  let firm = (tfirst_high lt 1e2) and (tfirst_high - tfirst_low le 0.05/fs)
  let cycles_run = tend*fs
  let cycles_low = tfirst_low*fs
  let cycles_high = tfirst_high*fs
  echo "after $&cycles_run cycles: copy P moved $&settle_mv mV over its last cycle, and copy Z reaches 90% of it between $&cycles_low and $&cycles_high cycles"
  let halts = halts + 1
  if (steady and firm) or (tend ge t_max - 1e-6) or (halts gt 100)
    let decided = 1
  else
    let t_check = tend + 1/fs
    stop when time > $&t_check
    resume
  end
end

let wend = t[1,n-1] ge tend - 2/fs
let vz_end = mean((vz[1,n-1]+vz[0,n-2])/2*dt*wend)/mean(dt*wend)
echo "copy Z (from 0 V) over the last two cycles: $&vz_end V"

* share of copy Z's ACN terminal charge that its sense units' junctions carry, through the
* sense resistor (its 101 kOhm at tt, 27 C; the corners move it by about 10%)
let isense = (v(acnz) - v(xz.xadn.sense))/101k
let iterm = i(vsrcz)
let qsense = mean(abs(isense[1,n-1] + isense[0,n-2])/2*dt)
let qterm = mean(abs(iterm[1,n-1] + iterm[0,n-2])/2*dt)
let sense_charge_pct = 100*qsense/qterm
print sense_charge_pct
let vout_final_v = target
print vout_final_v
if steady and reached
  let cycles_to_90 = tfirst*fs
  print cycles_to_90
else
  if steady
    echo "copy Z did not reach 90% of the target"
  else
    echo "no target: copy P did not settle"
  end
end

* start-up waveform for doc/plots.py
* Copy Z's output is resampled at 100 us (20 points a cycle), so that the file stays small.
let npoints = floor(tend*fs*20 + 0.5) + 1
set simplot = $curplot
set tend = "$&tend"
set npoints = "$&npoints"
setplot new
compose time start=0 stop=$tend lin=$npoints
setscale time
let cycles = time*{$simplot}.fs
let vout_v = interpolate({$simplot}.vz)
set wr_singlescale
set wr_vecnames
wrdata startup.txt cycles vout_v
setplot $simplot
.endc
.end
