* versus_passive: load power of wakrect against the passive bridge
* ==========================================================================================
* versus_passive.spice: wakrect against a diode-connected bridge
* ==========================================================================================
.param vpp=6 rload=95k
.param fsig=200 cp=25n cl=1u vdn=0.02 vdp=0.02 iq=600n
.param nsettle=20 nmeas=5
.param tmeas={nsettle/fsig} tstop={(nsettle+nmeas)/fsig}
.param amp={vpp/2}
.param kb={4*fsig*cp*rload}

* charge-balance presets, V0 = [4 f C_P R (A - V_d) - I_q R] / (1 + 4 f C_P R)
* The passive V_d is a line fitted to 60-cycle runs of copy B at 6 Vpp, 95 kOhm (VOUT 1.0869,
* 1.1730, 1.2834 V at ss 0 C, tt 27 C, ff 70 C), within 10 mV of each; tbench is set below.
.param vdpass27=1.220 vdpasstc=-4.25m tbench=27
.param vdpass={vdpass27+vdpasstc*(tbench-27)}
.param v0a={(kb*(amp-vdn-vdp)-iq*rload)/(1+kb)}
.param v0b={kb*(amp-vdpass)/(1+kb)}

.include ip/wakrect.spice
.include benches/passive_bridge.spice

* ------------------------------------------------------------------------------------------
* Copy A: wakrect
* ------------------------------------------------------------------------------------------
VSRCA spa  acna SIN(0 {amp} {fsig} 0 0 -90)
CPA   spa  acpa {cp}
XA acpa acna outa vdda 0 tp2 tp1 tp0 tn2 tn1 tn0 wakrect
VDDMA outa vdda 0

* trim pins low through 10 kOhm
RTP2  tp2  0    10k
RTP1  tp1  0    10k
RTP0  tp0  0    10k
RTN2  tn2  0    10k
RTN1  tn1  0    10k
RTN0  tn0  0    10k

* load behind its meter
VNETA outa lda  0
CLA   lda  0    {cl}
RLA   lda  0    {rload}

* ------------------------------------------------------------------------------------------
* Copy B: passive bridge
* ------------------------------------------------------------------------------------------
VSRCB spb  acnb SIN(0 {amp} {fsig} 0 0 -90)
CPB   spb  acpb {cp}
XB acpb acnb outb 0 wak_passive_bridge

* load behind its meter
VNETB outb ldb  0
CLB   ldb  0    {cl}
RLB   ldb  0    {rload}

* ------------------------------------------------------------------------------------------
* Run from the presets
* ------------------------------------------------------------------------------------------
* parameter probes
VPTM  ptm  0    {tmeas}
VPVA  pv0a 0    {v0a}
VPVB  pv0b 0    {v0b}

.tran 1u {tstop} 0 2u
.ic v(lda)={v0a} v(outa)={v0a} v(acpa)={-vdn} v(acna)={v0a+vdp}
.ic v(ldb)={v0b} v(outb)={v0b} v(acpb)={-vdpass/2} v(acnb)={v0b+vdpass/2}

.control
set num_threads=1

* passive preset at the bench temperature
* The temperature is read from the variable that .temp sets, not from an operating point:
* with the capacitors open and no preset, copy B's terminals hang on femtoamp leakage, and
* that operating point converged only through the transient fallback.
alterparam tbench = $temp
reset
save v(lda) v(ldb) i(vneta) i(vnetb) v(ptm) v(pv0a) v(pv0b)
run

* energy over the measured cycles
let tm = v(ptm)[0]
let t = time
let n = length(t)
let w = t[1,n-1] ge tm
let wfirst = w[1,n-2] gt w[0,n-3]
let dt = t[1,n-1] - t[0,n-2]
let twin = mean(dt*w)*(n-1)
let pla = v(lda)*i(vneta)
let plb = v(ldb)*i(vnetb)
let ea = mean((pla[1,n-1]+pla[0,n-2])/2*dt*w)*(n-1)
let eb = mean((plb[1,n-1]+plb[0,n-2])/2*dt*w)*(n-1)

* drift of each output
let va = v(lda)
let vb = v(ldb)
let vsa = mean(va[2,n-1]*wfirst)*(n-2)
let vsb = mean(vb[2,n-1]*wfirst)*(n-2)
let drift_a = (va[n-1]-vsa)*1000
let drift_b = (vb[n-1]-vsb)*1000

* figures
let pload_active_uw = ea/twin*1e6
let pload_passive_uw = eb/twin*1e6
let power_ratio = ea/eb
let pa = v(pv0a)[0]
let pb = v(pv0b)[0]
echo "bench temperature $temp C; presets of VOUT (charge balance): wakrect $&pa V, passive bridge $&pb V"
print pload_active_uw pload_passive_uw
echo "wakrect:"
let drift_mv = drift_a
print drift_mv
echo "passive bridge:"
let drift_mv = drift_b
print drift_mv

* A copy still settling releases or takes up stored energy, so no ratio above 2 mV of drift.
if abs(drift_a) le 2 and abs(drift_b) le 2
  print power_ratio
else
  echo "no power ratio: a copy drifted by more than 2 mV over the measured cycles"
end
.endc
.end
