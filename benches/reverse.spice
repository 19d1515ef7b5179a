* reverse: reverse current of wakrect at rest, input stopped
* ==========================================================================================
* reverse.spice: current back through the switches at rest
* ==========================================================================================
.param cp=25n vdrop=0.02 tsim=6 tavg=1

.include ip/wakrect.spice

* ------------------------------------------------------------------------------------------
* Three copies, VDD tied to VOUT through a meter
* ------------------------------------------------------------------------------------------
* Copies 1 and 2 start from each end-of-conduction state. Copy 3 starts from its operating
* point, both terminals a few tenths of a volt below VOUT, where two switches leak.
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
* Source-free transient, last second averaged
* ------------------------------------------------------------------------------------------
* The sense branches displace their current through C_P as C_P UT / t while the terminals
* relax (about 0.2 nA at 3 s), so the run lasts 6 s and reads the second from 5 to 6 s.
VPTS  pts  0    {tsim-tavg}
VPCP  pcp  0    {cp}
.tran 1m {tsim} 0 5m

.control
set num_threads=1
save v(acp1) v(acn1) v(acp2) v(acn2) v(acp3) v(acn3) v(pts) v(pcp)
save i(vout1) i(vddm1) i(vout2) i(vddm2) i(vout3) i(vddm3)
run

* averaging window
let t = time
let n = length(t)
let w = t[1,n-1] ge v(pts)[0]
let wfirst = w[1,n-2] gt w[0,n-3]
let dt = t[1,n-1] - t[0,n-2]
let twin = mean(dt*w)*(n-1)
let cpv = v(pcp)[0]

* switch current and C_P voltage of each copy
let irev1 = -i(vout1) - i(vddm1)
let irev2 = -i(vout2) - i(vddm2)
let irev3 = -i(vout3) - i(vddm3)
let vcp1 = v(acp1) - v(acn1)
let vcp2 = v(acp2) - v(acn2)
let vcp3 = v(acp3) - v(acn3)

foreach copy 1 2 3
  let ir = irev$copy
  let vc = vcp$copy
  let rev_na = mean((ir[1,n-1]+ir[0,n-2])/2*dt*w)*(n-1)/twin*1e9
  let vfrom = mean(vc[2,n-1]*wfirst)*(n-2)
  let settle_na = cpv*abs(vc[n-1] - vfrom)/twin*1e9
  let vacp = v(acp$copy)[n-1]
  let vacn = v(acn$copy)[n-1]
  echo "copy $copy: ACP $&vacp V, ACN $&vacn V at the end"
  print settle_na
  if settle_na le 0.2
    let reverse_na = rev_na
    print reverse_na
    if $copy = 3
      let reverse_blocking_na = rev_na
      print reverse_blocking_na
    end
  else
    echo "no reverse current: C_P still displaces more than 0.2 nA"
  end
end
.endc
.end
