* turn_off: one active diode's gate at the transducer current's zero, every trim code
* ==========================================================================================
* turn_off.spice: active diode turn-off at the current's zero
* ==========================================================================================

* ------------------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------------------
* supply (VDD = VOUT), trim word, output network
.param vdd=2.8
.param vsup={vdd} trim=0
.param rload=95k cl=1u

* source: 6 Vpp, or 9 Vpp from a 3 V output up, which 6 Vpp cannot lift
.param vpp=6 vpptop=9 vtop=3
.param fsig=200 cp=25n

* Current C_P A omega sin(theta) from the end of the swing, the drain vstart above ground and
* cos(theta0) = 1 - (2 VOUT - vstart) / A, through its zero at the source's peak, theta = pi,
* where it falls at C_P A omega^2 (0.12 uA/us at 6 Vpp, 200 Hz), and tafter on.
.param amp={(vsup < vtop ? vpp : vpptop)/2} omega={2*3.14159265359*fsig}
.param ipeak={cp*amp*omega}
.param vstart=0.1
.param theta0={acos(1 - (2*vsup - vstart)/amp)}
.param tzero={(3.14159265359 - theta0)/omega}
.param tafter=500u tstop={tzero + tafter}

* trim word: s = -4*T2 + 2*T1 + T0
.param t2={trim < 0 ? 1 : 0}
.param t1={floor((trim + 4*t2)/2)}
.param t0={trim + 4*t2 - 2*t1}

* ------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------
VSUP  vdd  0    {vsup}

* output: C_L and R_L, falling at I / C_L near the peak
CL    out  0    {cl}
RL    out  0    {rload}

XB    vdd  0    ib1  ib2 wak_bias
XDUT  dsw  d    vdd  0   ib1 bt2 bt1 bt0 wak_active_diode
* IB2 loaded as in the macro: the other diode, blocking
XIDLE vdd  vdd  vdd  0   ib2 bt2 bt1 bt0 wak_active_diode

* switch drain meter: positive for current back into the switch
VMD   d    dsw  0

* transducer near its current's zero in Norton form
* C_P returns to VOUT, as through the other terminal's PMOS in the macro.
ITR   d    out  SIN(0 {ipeak} {fsig} 0 0 {theta0*180/3.14159265359})
CP    d    out  {cp}

* trim pins at VDD level for a 1
ET2   bt2  0    vdd 0 {t2}
ET1   bt1  0    vdd 0 {t1}
ET0   bt0  0    vdd 0 {t0}

* parameter probes
VPTZ  ptz  0    {tzero}

* a 1 us step limit: leads within 1.3 us and charge within 6% of 0.5 us (design notes)
.tran 0.1u {tstop} 0 1u
.ic v(d)={vstart} v(out)={vsup}

* ------------------------------------------------------------------------------------------
* One run a code at each supply
* ------------------------------------------------------------------------------------------
* Supply 0 is the deck's own, {vdd}. Each run writes turn_off_CODE.txt (time, gate, drain,
* current into the switch's drain) for benches/turn_off.py, and one line, SI units:
* MODELREAD turnoff supply draw gate_max falls rises lead vd_peak qlate qback qtail back_peak.
* There the lead runs from the gate's fall through 0.5 V to the source's peak, positive when
* the gate falls first; qtail is the forward charge through the drain between the two, qlate
* and qback the charges forward and back after the peak.
.control
set num_threads=1
set supplies = ( 0 )
set codes = ( -4 -3 -2 -1 0 1 2 3 )
set wr_singlescale
set wr_vecnames
save v(d) v(xdut.g) i(vmd) i(vsup) v(vdd) v(ptz)
foreach vs $supplies
  if $vs > 0
    alterparam vsup=$vs
  end
  foreach code $codes
    alterparam trim=$code
    reset
    run

    let t = time
    let n = length(t)
    let tz = v(ptz)[0]
    let vsnow = v(vdd)[0]
    let draw = -i(vsup)[0]
    let vg = v(xdut.g)
    let dt = t[1,n-1] - t[0,n-2]
    let tmid = (t[1,n-1] + t[0,n-2])/2
    let isw = i(vmd)
    let istep = (isw[1,n-1] + isw[0,n-2])/2

    * waveforms for the lead and the charge back
    let gate_v = v(xdut.g)
    let drain_v = v(d)
    let back_a = i(vmd)
    wrdata turn_off_{$code}.txt gate_v drain_v back_a

    * gate edges through 0.5 V
    let gon = vg gt 0.5
    let falls = mean(gon[0,n-2] gt gon[1,n-1])*(n-1)
    let rises = mean(gon[1,n-1] gt gon[0,n-2])*(n-1)
    let gmax = vecmax(vg)
    let lead = 0
    let tg = 2*t[n-1]
    if falls > 0
      meas tran tgf when v(xdut.g)=0.5 fall=last
      let tg = tgf
      let lead = tz - tg
    end

    * charges through the switch's drain, forward negative in the meter
    * Take each step's mean current, as the harvest bench does: the solver's current
    * alternates in sign from step to step.
    let after = tmid gt tz
    let tail = (tmid gt tg)*(tmid lt tz)
    let iback = istep*(istep gt 0)*after
    let qback = mean(iback*dt)*(n-1)
    let qlate = -mean(istep*(istep lt 0)*after*dt)*(n-1)
    let qtail = -mean(istep*tail*dt)*(n-1)
    let ipeak = vecmax(iback)

    * drain at the source's peak
    set tzs = "$&tz"
    meas tran vdz find v(d) at=$tzs

    echo "MODELREAD turnoff $&vsnow $&draw $&gmax $&falls $&rises $&lead $&vdz $&qlate $&qback $&qtail $&ipeak"
    destroy all
  end
end
echo MODELDONE
.endc
.end
