* versus_passive: load power of wakrect against the passive bridge of the same switch devices
*
* The harvest bench twice in one deck (see benches/harvest.spice for the set-up): copy A is
* wakrect, copy B is wak_passive_bridge (benches/passive_bridge.spice). Each has its own
* transducer (200 Hz, {vpp} behind 25 nF, starting at its negative peak) and its own
* 1 uF || {rload} load, and each is preset to its own charge balance
* V0 = [4 f C_P R (A - V_d) - I_q R] / (1 + 4 f C_P R):
*  - wakrect: the budgeted V_d = 40 mV and I_q = 600 nA (as in harvest);
*  - passive bridge: V_d = its two threshold drops, a straight line in temperature fitted to
*    60-cycle runs of copy B at 6 Vpp, 95 kOhm, where VOUT settled at 1.0869 V (ss, 0 C),
*    1.1730 V (tt, 27 C) and 1.2834 V (ff, 70 C), i.e. V_d = 1.341, 1.210 and 1.041 V:
*    V_d = 1.220 V - 4.25 mV/K (T - 27 C), within 10 mV of each run; I_q = 0. The deck
*    reads its temperature in an operating point, sets the preset and restarts.
* 20 cycles settle, 5 cycles are measured, as in harvest.
*
* Figures: power_ratio = pload_active_uw / pload_passive_uw; pload_active_uw and
* pload_passive_uw, each the energy into its C_L || R_L network over the measured time (the
* stored energy's change counts); drift_mv, printed twice (wakrect, then the passive bridge),
* each copy's VOUT change over the measured cycles, as in harvest. No power_ratio is printed
* when either copy drifted by more than 2 mV: a copy still settling would release or take up
* stored energy and move the ratio (DR3).
.param vpp=6 rload=95k
.param fsig=200 cp=25n cl=1u vdn=0.02 vdp=0.02 iq=600n
.param nsettle=20 nmeas=5
.param tmeas={nsettle/fsig} tstop={(nsettle+nmeas)/fsig}
.param vdpass27=1.220 vdpasstc=-4.25m tbench=27
.param amp={vpp/2}
.param kb={4*fsig*cp*rload}
.param v0a={(kb*(amp-vdn-vdp)-iq*rload)/(1+kb)}
.param vdpass={vdpass27+vdpasstc*(tbench-27)}
.param v0b={kb*(amp-vdpass)/(1+kb)}

.include ip/wak_active_diode.spice
.include ip/wakrect.spice
.include benches/passive_bridge.spice

* --- copy A: wakrect ---
VSRCA spa acna SIN(0 {amp} {fsig} 0 0 -90)
CPA spa acpa {cp}
XA acpa acna outa vdda 0 tp2 tp1 tp0 tn2 tn1 tn0 wakrect
VDDMA outa vdda 0
RTP2 tp2 0 10k
RTP1 tp1 0 10k
RTP0 tp0 0 10k
RTN2 tn2 0 10k
RTN1 tn1 0 10k
RTN0 tn0 0 10k
VNETA outa lda 0
CLA lda 0 {cl}
RLA lda 0 {rload}

* --- copy B: passive bridge ---
VSRCB spb acnb SIN(0 {amp} {fsig} 0 0 -90)
CPB spb acpb {cp}
XB acpb acnb outb 0 wak_passive_bridge
VNETB outb ldb 0
CLB ldb 0 {cl}
RLB ldb 0 {rload}

* parameter probes for the control block
VPTM ptm 0 {tmeas}
VPVA pv0a 0 {v0a}
VPVB pv0b 0 {v0b}
* temperature probe (the passive preset follows it)
BTEMP ptemp 0 V=temper
RTEMP ptemp 0 1meg

.tran 1u {tstop} 0 2u
.ic v(lda)={v0a} v(outa)={v0a} v(acpa)={-vdn} v(acna)={v0a+vdp}
.ic v(ldb)={v0b} v(outb)={v0b} v(acpb)={-vdpass/2} v(acnb)={v0b+vdpass/2}

.control
set num_threads=1
op
let tb = v(ptemp)
set tbv = $&tb
alterparam tbench = $tbv
reset
save v(lda) v(ldb) i(vneta) i(vnetb) v(ptm) v(pv0a) v(pv0b)
run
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
let va = v(lda)
let vb = v(ldb)
let vsa = mean(va[2,n-1]*wfirst)*(n-2)
let vsb = mean(vb[2,n-1]*wfirst)*(n-2)
let pload_active_uw = ea/twin*1e6
let pload_passive_uw = eb/twin*1e6
let power_ratio = ea/eb
let drift_a = (va[n-1]-vsa)*1000
let drift_b = (vb[n-1]-vsb)*1000
let pa = v(pv0a)[0]
let pb = v(pv0b)[0]
echo "bench temperature $tbv C; presets of VOUT (charge balance): wakrect $&pa V, passive bridge $&pb V"
print pload_active_uw pload_passive_uw
echo "wakrect:"
let drift_mv = drift_a
print drift_mv
echo "passive bridge:"
let drift_mv = drift_b
print drift_mv
if abs(drift_a) le 2 and abs(drift_b) le 2
  print power_ratio
else
  echo "no power ratio: a copy drifted by more than 2 mV over the measured cycles"
end
.endc
.end
