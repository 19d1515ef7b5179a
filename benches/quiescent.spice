* quiescent: control current of wakrect at rest, input stopped
* ==========================================================================================
* quiescent.spice: draw of the control circuitry at rest
* ==========================================================================================
.param cp=25n vdrop=0.02 tsim=6

.include ip/wakrect.spice

* ------------------------------------------------------------------------------------------
* Three copies, VDD tied to VOUT through a meter
* ------------------------------------------------------------------------------------------
* Copies 1 and 2 start from each end-of-conduction state. Copy 3 starts from its operating
* point, both terminals a few tenths of a volt below VOUT.
VOUT1 out1 0    {vdd}
VDDM1 out1 vdd1 0
CP1   acp1 acn1 {cp}
X1 acp1 acn1 out1 vdd1 0 trim1 trim1 trim1 trim1 trim1 trim1 wakrect
RT1   trim1 0   10k

VOUT2 out2 0    {vdd}
VDDM2 out2 vdd2 0
CP2   acp2 acn2 {cp}
X2 acp2 acn2 out2 vdd2 0 trim2 trim2 trim2 trim2 trim2 trim2 wakrect
RT2   trim2 0   10k

VOUT3 out3 0    {vdd}
VDDM3 out3 vdd3 0
CP3   acp3 acn3 {cp}
X3 acp3 acn3 out3 vdd3 0 trim3 trim3 trim3 trim3 trim3 trim3 wakrect
RT3   trim3 0   10k

* end of conduction: ACP (copy 1), ACN (copy 2)
.ic v(acp1)={vdd+vdrop} v(acn1)={-vdrop}
.ic v(acp2)={-vdrop}    v(acn2)={vdd+vdrop}

* ------------------------------------------------------------------------------------------
* Source-free transient, two windows
* ------------------------------------------------------------------------------------------
* The terminal left near 0 V turns its op-amp's output mirror on; it rises over seconds and
* the draw falls. Each copy is read at 10 to 20 ms and at 5 to 6 s, so that a start-up or a
* latch that the operating point leaves unsettled shows as a change between the two.
.tran 1m {tsim} 0 1m

.control
set num_threads=1
save i(vddm1) i(vddm2) i(vddm3) v(acn1) v(acp2)
run

* windows, each interval taken by its end
let t = time
let n = length(t)
let dt = t[1,n-1] - t[0,n-2]
let tend = t[1,n-1]
let early = (tend gt 10m) and (tend le 20m)
let late = (tend gt 5) and (tend le 6)

foreach copy 1 2 3
  let iv = i(vddm$copy)
  let charge = (iv[1,n-1] + iv[0,n-2])/2*dt
  let early_na = mean(charge*early)/mean(dt*early)*1e9
  let late_na = mean(charge*late)/mean(dt*late)*1e9
  if $copy = 3
    echo "iq_blocking_na = $&early_na"
    echo "iq_blocking_na = $&late_na"
  else
    echo "iq_na = $&early_na"
    echo "iq_na = $&late_na"
  end
end

* terminal left low, at the end
let vlow1 = v(acn1)[n-1]
let vlow2 = v(acp2)[n-1]
echo "terminal left low at 6 s: copy 1 $&vlow1 V, copy 2 $&vlow2 V"
.endc
.end
