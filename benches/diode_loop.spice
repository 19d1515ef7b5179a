* diode_loop: loop gain of one active diode
* ==========================================================================================
* diode_loop.spice: stability of the active diode alone
* ==========================================================================================
.param vdd=2.8
.param iload=50u
.param ibias=31n
.param b2=0 b1=0 b0=0

* ------------------------------------------------------------------------------------------
* Device and its surroundings
* ------------------------------------------------------------------------------------------
XDUT d sns vdd 0 ib t2 t1 t0 wak_active_diode

VDD   vdd  0    {vdd}
VOUT  out  0    {vdd}

* bias sink, 10 GOhm beside it
* The sink stands for wak_bias at its highest output (ff_hot, 3.3 V), where the crossover is
* highest and the margin least; the resistor stands for its mirror's output resistance.
IBIAS ib   0    {ibias}
RBIAS ib   0    10G
CWIB  ib   0    15f

* transducer at mid-conduction
* C_P returns to VOUT, an AC ground, as through the other terminal's PMOS in the macro.
ITR   d    out  {iload}
CP    d    out  25n

* loop break at SNS
* SNS, an M2 source of megohms, loads D (R_on and C_P) lightly, so T = -v(D)/v(SNS).
LB    d    sns  1G
CB    sns  inj  1
VINJ  inj  0    dc 0 ac 1

* trim word through 10 kOhm
VT2   vt2  0    {b2*vdd}
VT1   vt1  0    {b1*vdd}
VT0   vt0  0    {b0*vdd}
RT2   vt2  t2   10k
RT1   vt1  t1   10k
RT0   vt0  t0   10k

* ------------------------------------------------------------------------------------------
* All 8 codes at 50 uA (the macro's loop bench reads 10 uA)
* ------------------------------------------------------------------------------------------
.control
set num_threads=1
foreach ival 50u
  foreach word 4 5 6 7 0 1 2 3
    * word = s mod 8, bits b2 b1 b0
    let w = $word
    let q2 = floor(w/4)
    let q1 = floor((w - 4*q2)/2)
    let q0 = w - 4*q2 - 2*q1
    alterparam iload=$ival
    alterparam b2=$&q2
    alterparam b1=$&q1
    alterparam b0=$&q0
    reset
    op
    * A gate within 0.1 V of a rail does not regulate, so its margin is printed as 0.
    let vg = v(xdut.g)
    let vsupply = v(vdd)
    let inside = (vg ge 0.1) and (vg le vsupply - 0.1)
    set regulating = $&inside
    set vgate = "$&vg"

    ac dec 40 1 10meg
    let tdb = db(-v(d)/v(sns))
    let tph = cph(-v(d)/v(sns))*180/pi
    let fr = real(frequency)
    let np = length(tdb)

    * first fall through 0 dB
    let fc = 0
    let pm = 0
    let k = 0
    while k < np - 1
      if fc = 0 and tdb[k] >= 0 and tdb[k+1] < 0
        let a = tdb[k]/(tdb[k] - tdb[k+1])
        let fc = fr[k]*exp(a*ln(fr[k+1]/fr[k]))
        let pm = 180 + tph[k] + a*(tph[k+1] - tph[k])
      end
      let k = k + 1
    end
    if $regulating = 0 or fc = 0
      let pm = 0
    end

    let ugf = fc/1000
    echo "pm_deg = $&pm"
    echo "ugf_khz = $&ugf"
    echo "case: word $word gate $vgate V"
    destroy all
  end
end
.endc
.end
