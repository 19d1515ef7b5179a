* loop: stability of each op-amp and switch loop (wak_active_diode driving its NMOS switch)
*
* Set-up: VOUT and VDD held at {vdd} by separate sources; the macro built from its blocks
* (wak_pswitch, two wak_active_diode, wak_bias) as in ip/wakrect.spice, except that each
* diode's SNS is not joined to its D directly: the loop is broken there. A 1 GH inductor
* closes the loop at DC (the operating point is the regulating one), and a 1 F capacitor
* injects the AC test signal at SNS. SNS (an M2 source, megohms) loads D (R_on || C_P, below
* a kilohm) lightly, so the voltage injection reads the loop gain T = -v(D)/v(SNS).
* The transducer is in its Norton form at mid-conduction: 50 uA forced between ACN and ACP
* beside C_P = 25 nF, in the direction that makes the tested diode conduct (out of its
* terminal), the other terminal on VOUT through its PMOS switch.
* Trim pins through 10 kOhm from VSS/VDD levels; the idle diode's pins are low.
*
* Runs, in one ngspice run: both diodes x all 8 codes (s = -4..3) at 50 uA, then the same 16
* at 10 uA (the drain pole I/(2 pi Vos C_P) falls 5 times: DR6).
* Figures:
*  pm_deg       phase margin at the 0 dB crossing of T, 16 values (50 uA). A loop whose G
*               sits within 0.1 V of a rail does not regulate: it has no margin, pm_deg = 0.
*  ugf_khz      the crossing frequency, 16 values (50 uA)
*  gm_db        gain margin, -|T| in dB where the phase of T reaches -180 deg (printed only
*               where it does below 10 MHz)
*  pm_10ua_deg  phase margin at 10 uA, 16 values (reported; 0 as above)
.param vdd=2.8
.param iload=50u
* side = 1: the ACN diode conducts (current out of ACN); side = -1: the ACP diode
.param side=1
* trim word of the tested diode (static levels through 10 kOhm)
.param b2=0 b1=0 b0=0
.param acn_on={side > 0 ? 1 : 0}
.param acp_on={side > 0 ? 0 : 1}


VOUT out 0 {vdd}
VDD vdd 0 {vdd}

XPS acp acn out wak_pswitch
XADP acp snsp vdd 0 ibp tp2 tp1 tp0 wak_active_diode
XADN acn snsn vdd 0 ibn tn2 tn1 tn0 wak_active_diode
XBIAS vdd 0 ibp ibn wak_bias

* transducer, Norton form: current source beside C_P
ITR acn acp {side*iload}
CP acp acn 25n

* loop breaks: DC through the inductor, AC injected through the capacitor
LBN acn snsn 1G
CBN snsn injn 1
VINJN injn 0 dc 0 ac {acn_on}
LBP acp snsp 1G
CBP snsp injp 1
VINJP injp 0 dc 0 ac {acp_on}

* trim pins: tested diode's word, idle diode low
VTN2 vtn2 0 {acn_on*b2*vdd}
VTN1 vtn1 0 {acn_on*b1*vdd}
VTN0 vtn0 0 {acn_on*b0*vdd}
VTP2 vtp2 0 {acp_on*b2*vdd}
VTP1 vtp1 0 {acp_on*b1*vdd}
VTP0 vtp0 0 {acp_on*b0*vdd}
RTN2 vtn2 tn2 10k
RTN1 vtn1 tn1 10k
RTN0 vtn0 tn0 10k
RTP2 vtp2 tp2 10k
RTP1 vtp1 tp1 10k
RTP0 vtp0 tp0 10k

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
