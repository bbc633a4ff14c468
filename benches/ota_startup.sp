OTA start-up from a supply ramp in the S/H hold network
* ------------------------------------------------------------------
* ota_startup.sp  OTA output common mode after a supply ramp
* ------------------------------------------------------------------
.include $ROOT/cells/sha.spice
.include $ROOT/cells/mx2.spice
.option num_threads=1
.param tramp=200n
.param trel=220n

* ------------------------------------------------------------------ surroundings
* Bias block, both comparators, test bus with 10 pF pads and the wire loads of
* Y1, Y2, VCMI and VCMO, as around the stages on the chip. References and the
* bias current rise with VDDA, as the power-up rule asks of every pin.
.subckt env Y1P Y1N Y2P Y2N VCMI VCMO VREFP VREFN IB1 IB2 SELA0 SELA1 VDDA VSSA
Brp    RP0 VSSA V = 1.3*V(VDDA)/{vdd}
Rrp    RP0 VREFP 10
Crp    VREFP VSSA 1n
Brn    RN0 VSSA V = 0.5*V(VDDA)/{vdd}
Rrn    RN0 VREFN 10
Crn    VREFN VSSA 1n
Bib    VSSA IBIAS I = 10u*V(VDDA)/{vdd}
Xbias  IBIAS VREFP VREFN VCMI VCMO VTHP VTHN IB1 IB2 IB3 IB4 VDDA VSSA bias
Xcmpp  Y1P Y1N VTHP VTHN VSSA DP DPB IB3 VDDA VSSA comparator
Xcmpn  Y1P Y1N VTHN VTHP VSSA DN DNB IB4 VDDA VSSA comparator
Xtb    SELA0 SELA1 Y2P Y2N Y1P Y1N VCMO VCMI TBP TBN VDDA VSSA testbus
Cpadp  TBP VSSA 10p
Cpadn  TBN VSSA 10p
Xw1    Y1P  VSSA wire
Xw2    Y1N  VSSA wire
Xw3    Y2P  VSSA wire
Xw4    Y2N  VSSA wire
Xw5    VCMI VSSA wire
Xw6    VCMO VSSA wire
Xw7    TBP  VSSA wire
Xw8    TBN  VSSA wire
.ends env

* ------------------------------------------------------------------ supply ramp
Vdda  VDDA 0 pwl(0 0 {tramp} {vdd})
Vssa  VSSA 0 0
Vtr   TR   0 {trel}

* ------------------------------------------------------------------ two starts
* The S/H holds (SH_FB on) and the MX2 samples Y1 in P1, the state that the
* reset leaves. Copy hi starts with Y1 at VDDA and the summing nodes 0.3 V below
* it, the charge of a mid-scale hold; copy lo starts with both at ground.
Xenv_hi Y1P_hi Y1N_hi Y2P_hi Y2N_hi VCMI_hi VCMO_hi VRP_hi VRN_hi IB1_hi IB2_hi 0 0 VDDA VSSA env
Xsha_hi VSSA VSSA Y2P_hi Y2N_hi Y1P_hi Y1N_hi VCMI_hi VCMO_hi IB1_hi
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA VDDA 0 VDDA VSSA sha
Xmx2_hi Y1P_hi Y1N_hi Y2P_hi Y2N_hi VRP_hi VRN_hi VCMI_hi VCMO_hi IB2_hi
+ VDDA 0 VDDA 0 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA VDDA 0 VDDA VDDA 0 VDDA VSSA mx2

Xenv_lo Y1P_lo Y1N_lo Y2P_lo Y2N_lo VCMI_lo VCMO_lo VRP_lo VRN_lo IB1_lo IB2_lo 0 0 VDDA VSSA env
Xsha_lo VSSA VSSA Y2P_lo Y2N_lo Y1P_lo Y1N_lo VCMI_lo VCMO_lo IB1_lo
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA VDDA 0 VDDA VSSA sha
Xmx2_lo Y1P_lo Y1N_lo Y2P_lo Y2N_lo VRP_lo VRN_lo VCMI_lo VCMO_lo IB2_lo
+ VDDA 0 VDDA 0 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA VDDA 0 VDDA VDDA 0 VDDA VSSA mx2

* ------------------------------------------------------------------ start states
* Bench switches hold both starts through the ramp and open 20 ns after it,
* so the amplifiers leave their start state with the supply already up.
* At ff, -40 C and 1.98 V a 10 ohm switch left Y1 of the hi start 63 mV
* below VDDA against the OTA's output sink, so the switch is 0.1 ohm.
.model hold sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
Vrel  REL 0 pwl(0 1 {trel} 1 {trel+1n} 0)
Bhi   HI  0 V = V(VDDA)
Bxhi  XHI 0 V = max(V(VDDA) - 0.3, 0)
Shpp  Y1P_hi HI REL 0 hold
Shpn  Y1N_hi HI REL 0 hold
Shxp  xsha_hi.xp XHI REL 0 hold
Shxn  xsha_hi.xn XHI REL 0 hold
Slpp  Y1P_lo 0 REL 0 hold
Slpn  Y1N_lo 0 REL 0 hold
Slxp  xsha_lo.xp 0 REL 0 hold
Slxn  xsha_lo.xn 0 REL 0 hold

* ------------------------------------------------------------------ analysis
.save V(Y1P_hi) V(Y1N_hi) V(VCMO_hi) V(Y1P_lo) V(Y1N_lo) V(VCMO_lo) V(TR) V(VDDA)
.save V(xsha_hi.xp) V(xsha_hi.xn) V(xsha_lo.xp) V(xsha_lo.xn)
.control
set failed = 0
option klu
tran 1n 3u
let tr = v(tr)[0]

* start state just before the release
let tchk = tr - 2n
let yhp = 0
let yhn = 0
let xhp = 0
let xhn = 0
let ylp = 1
let yln = 1
let xlp = 1
let xln = 1
let vdc = 0
meas tran vdc find v(vdda) at=tchk
meas tran yhp find v(y1p_hi) at=tchk
meas tran yhn find v(y1n_hi) at=tchk
meas tran xhp find v(xsha_hi.xp) at=tchk
meas tran xhn find v(xsha_hi.xn) at=tchk
meas tran ylp find v(y1p_lo) at=tchk
meas tran yln find v(y1n_lo) at=tchk
meas tran xlp find v(xsha_lo.xp) at=tchk
meas tran xln find v(xsha_lo.xn) at=tchk
let vend = v(vdda)[length(v(vdda)) - 1]
if vdc < vend - 0.01
  echo "error: supply is $&vdc V before the release"
  set failed = 1
end
if yhp < vdc - 0.05 | yhn < vdc - 0.05 | xhp < vdc - 0.35 | xhn < vdc - 0.35
  echo "error: hi start not reached: Y1 $&yhp $&yhn V, summing nodes $&xhp $&xhn V"
  set failed = 1
end
if ylp > 0.05 | yln > 0.05 | xlp > 0.05 | xln > 0.05
  echo "error: lo start not reached: Y1 $&ylp $&yln V, summing nodes $&xlp $&xln V"
  set failed = 1
end

* settling of the output common mode after the release
* Start-up is judged against each start's own final common mode, and that
* final value against VCMO separately, so an offset under mismatch does
* not hide the start-up time or the other way round.
let worst = 0
let cmworst = 0
let tlate = 2.5u
foreach k hi lo
  let cmerr = (v(y1p_$k) + v(y1n_$k))/2 - v(vcmo_$k)
  let final = cmerr[length(cmerr) - 1]
  let late = 1
  meas tran late find cmerr at=tlate
  if abs(final - late) > 1e-3
    echo "error: $k start still moves by $&late to $&final V after 2.5 us"
    set failed = 1
  end
  let err = abs(cmerr - final)
  let tset = -1
  meas tran tset when err=0.01 cross=last
  if tset < 0
    echo "error: $k start has no crossing of the 10 mV band"
    set failed = 1
  end
  let ts = tset - tr
  if ts < 0
    let ts = 0
  end
  let lastmv = final*1e3
  let dmend = v(y1p_$k) - v(y1n_$k)
  let dmlast = dmend[length(dmend) - 1]
  echo "start $k: common mode within 10 mV of its final value from $&tset s on, $&lastmv mV from VCMO at the end, differential $&dmlast V"
  if ts > worst
    let worst = ts
  end
  if abs(final) > cmworst
    let cmworst = abs(final)
  end
end
let settle = worst*1e6
let cmmv = cmworst*1e3
if $failed = 0
  echo "settle_us = $&settle"
  echo "cm_error_mv = $&cmmv"
else
  quit 1
end
.endc
.end
