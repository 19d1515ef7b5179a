* loop: stability of each op-amp and switch loop
* ==========================================================================================
* loop.spice: loop gain of both active diodes in the macro, every code
* ==========================================================================================
.param vdd=2.8
.param iload=50u
* side = 1: the ACN diode conducts (current out of ACN); side = -1: the ACP diode
.param side=1
* trim word of the tested diode
.param b2=0 b1=0 b0=0
.param acn_on={side > 0 ? 1 : 0}
.param acp_on={side > 0 ? 0 : 1}

* ------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------
VOUT  out   0     {vdd}
VDD   vdd   0     {vdd}

XPS   acp   acn   out   wak_pswitch
XADP  acp   snsp  vdd   0  ibp tp2 tp1 tp0 wak_active_diode
XADN  acn   snsn  vdd   0  ibn tn2 tn1 tn0 wak_active_diode
XBIAS vdd   0     ibp   ibn wak_bias

* transducer at mid-conduction, Norton form
ITR   acn   acp   {side*iload}
CP    acp   acn   25n

* loop breaks at SNS
* The inductor closes each loop at DC and the capacitor injects at SNS, so T = -v(D)/v(SNS).
LBN   acn   snsn  1G
CBN   snsn  injn  1
VINJN injn  0     dc 0 ac {acn_on}
LBP   acp   snsp  1G
CBP   snsp  injp  1
VINJP injp  0     dc 0 ac {acp_on}

* trim pins through 10 kOhm, idle diode low
VTN2  vtn2  0     {acn_on*b2*vdd}
VTN1  vtn1  0     {acn_on*b1*vdd}
VTN0  vtn0  0     {acn_on*b0*vdd}
VTP2  vtp2  0     {acp_on*b2*vdd}
VTP1  vtp1  0     {acp_on*b1*vdd}
VTP0  vtp0  0     {acp_on*b0*vdd}
RTN2  vtn2  tn2   10k
RTN1  vtn1  tn1   10k
RTN0  vtn0  tn0   10k
RTP2  vtp2  tp2   10k
RTP1  vtp1  tp1   10k
RTP0  vtp0  tp0   10k

* H, the op-amps' hold-off node, starts at its running level: a node that a weak device holds,
* and left to Newton the operating point of ACP at ff_hot, 1.8 V failed (design notes)
.nodeset v(xadp.xoa.h)=0 v(xadn.xoa.h)=0

* ------------------------------------------------------------------------------------------
* Both diodes, all 8 codes, at 50 uA and then 10 uA
* ------------------------------------------------------------------------------------------
.control
set num_threads=1
foreach ival 50u 10u
  foreach sd 1 -1
    foreach word 4 5 6 7 0 1 2 3
      * word = s mod 8: bits b2 b1 b0 (two's complement trim word)
      let w = $word
      let q2 = floor(w/4)
      let q1 = floor((w - 4*q2)/2)
      let q0 = w - 4*q2 - 2*q1
      alterparam iload=$ival
      alterparam side=$sd
      alterparam b2=$&q2
      alterparam b1=$&q1
      alterparam b0=$&q0
      reset
      op
      if $sd > 0
        let vg = v(xadn.g)
      else
        let vg = v(xadp.g)
      end
      * a gate within 0.1 V of a rail does not regulate: its margin prints 0
      let vddv = v(vdd)
      set regulating = 1
      if vg < 0.1
        set regulating = 0
      end
      if vg > vddv - 0.1
        set regulating = 0
      end
      set vgate = "$&vg"
      ac dec 40 1 10meg
      if $sd > 0
        let tl = -v(acn)/v(snsn)
      else
        let tl = -v(acp)/v(snsp)
      end
      let tdb = db(tl)
      let tph = cph(tl)*180/pi
      let fr = frequency
      let np = length(tdb)
      * 0 dB crossing (first fall through 0 dB), interpolated in log frequency
      let fc = 0
      let pm = 0
      let k = 0
      while k < np - 1
        if tdb[k] >= 0
          if tdb[k+1] < 0
            if fc = 0
              let a = tdb[k]/(tdb[k] - tdb[k+1])
              let fc = real(fr[k])*exp(a*ln(real(fr[k+1])/real(fr[k])))
              let pm = 180 + tph[k] + a*(tph[k+1] - tph[k])
            end
          end
        end
        let k = k + 1
      end
      * phase crossing of -180 deg
      let fg = 0
      let gmar = 0
      let k = 0
      while k < np - 1
        if tph[k] > -180
          if tph[k+1] <= -180
            if fg = 0
              let a = (tph[k] + 180)/(tph[k] - tph[k+1])
              let fg = real(fr[k])*exp(a*ln(real(fr[k+1])/real(fr[k])))
              let gmar = -(tdb[k] + a*(tdb[k+1] - tdb[k]))
            end
          end
        end
        let k = k + 1
      end
      if $regulating = 0
        let pm = 0
      end
      if fc = 0
        let pm = 0
      end
      let fck = fc/1000
      if $ival = 50u
        echo "pm_deg = $&pm"
        echo "ugf_khz = $&fck"
        if fg > 0
          echo "gm_db = $&gmar"
        end
      else
        echo "pm_10ua_deg = $&pm"
      end
      echo "case: side $sd word $word gate $vgate V"
      destroy all
    end
  end
end
.endc
.end
