* startup: input cycles for wakrect to bring its output from 0 V to 90% of its final value
* ==========================================================================================
* startup.spice: start-up from 0 V against a preset copy
* ==========================================================================================
.param vpp=6 rload=95k
.param fsig=200 cp=25n cl=1u vdn=0.02 vdp=0.02 iq=600n ncyc=60
.param amp={vpp/2}
.param kb={4*fsig*cp*rload}
.param v0={(kb*(amp-vdn-vdp)-iq*rload)/(1+kb)}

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
* parameter probe for the control block
VPF pf 0 {fsig}

.ic v(outz)=0 v(acpz)=0 v(acnz)=0
.ic v(outp)={v0} v(acpp)={-vdn} v(acnp)={v0+vdp}

.control
set num_threads=1
save v(outz) v(outp) v(pf)
tran 1u 300m 0 2u
let fs = v(pf)[0]
let t = time
let n = length(t)
let dt = t[1,n-1] - t[0,n-2]
let tlast = t[n-1] - 2/fs
let w = t[1,n-1] ge tlast
let twin = mean(dt*w)*(n-1)
let vp = v(outp)
let target = mean((vp[1,n-1]+vp[0,n-2])/2*dt*w)*(n-1)/twin
let vz = v(outz)
let above = vz ge 0.9*target
let tfirst = vecmin(t*above + 1e3*(1-above))
let vz_end = mean((vz[1,n-1]+vz[0,n-2])/2*dt*w)*(n-1)/twin
echo "copy Z (from 0 V) over the last two cycles: $&vz_end V"
let vout_final_v = target
print vout_final_v
if tfirst lt 1e2
  let cycles_to_90 = tfirst*fs
  print cycles_to_90
else
  echo "copy Z never reached 90% of the target"
end

* start-up waveform for doc/plots.py
* Copy Z's output is resampled at 100 us (20 points a cycle), so that the file stays small.
let tend = t[n-1]
set simplot = $curplot
set tend = "$&tend"
setplot new
compose time start=0 stop=$tend lin=3001
setscale time
let cycles = time*{$simplot}.fs
let vout_v = interpolate({$simplot}.vz)
set wr_singlescale
set wr_vecnames
wrdata startup.txt cycles vout_v
setplot $simplot
.endc
.end
