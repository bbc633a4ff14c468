* ------------------------------------------------------------------
* feedback.sp  feedback factors of the S/H hold, P2 and P4 networks
* ------------------------------------------------------------------
* Body of a deck that model/run_model.py completes with the corner
* header, the cells and cells/sha.spice.  Each network is held in its
* phase by fixed switch levels.  A differential AC current into the
* outputs is the only excitation, so the summing nodes follow the
* outputs through the network alone, loaded by the OTA's input pair and
* replica, the switches and the wiring.

.param von  = {vdd}
.param voff = 0

* ---------------------------------------------------------- shared
Vdda  vdda 0 {vdd}
Vssa  vssa 0 0
Vrefp vrefp 0 1.3
Vrefn vrefn 0 0.5
Iib   0 ibias 10u
XBIAS ibias vrefp vrefn vcmi vcmo vthp vthn ib1 ib2 ib3 ib4 vdda vssa bias
Vhi   hi 0 {von}
Vlo   lo 0 {voff}

* The summing nodes have no DC path in these phases.  1 Gohm to VCMI
* and across the feedback capacitor set them, as in noise.sp, and act
* below about 200 Hz with 1 pF.

* ---------------------------------------------------------- S/H hold
XSH sh_vinp sh_vinn sh_resp sh_resn sh_y1p sh_y1n vcmi vcmo ib1
+ lo hi lo hi lo hi lo hi hi lo vdda vssa sha
Rshvp sh_vinp vcmo 1meg
Rshvn sh_vinn vcmo 1meg
Rshrp sh_resp vcmo 1meg
Rshrn sh_resn vcmo 1meg
Rshxp xsh.xp vcmi 1g
Rshxn xsh.xn vcmi 1g
Rshfp xsh.ba xsh.xn 1g
Rshfn xsh.bb xsh.xp 1g
Ish   sh_y1n sh_y1p dc 0 ac 1
Esho  sh_out 0 sh_y1p sh_y1n 1
Eshx  sh_sum 0 xsh.xn xsh.xp 1

* ---------------------------------------------------------- P2
* d = +1: Cs bottoms on the references, Cf across OTA2
XP2 p2_inp p2_inn p2_y2p p2_y2n vrefp vrefn vcmi vcmo ib2
+ lo hi lo hi hi lo lo hi lo hi lo hi hi hi lo lo hi vdda vssa mx2
Rp2ip p2_inp vcmo 1meg
Rp2in p2_inn vcmo 1meg
Rp2xp xp2.xp vcmi 1g
Rp2xn xp2.xn vcmi 1g
Rp2fp xp2.ga xp2.xn 1g
Rp2fn xp2.gb xp2.xp 1g
Ip2   p2_y2n p2_y2p dc 0 ac 1
Ep2o  p2_out 0 p2_y2p p2_y2n 1
Ep2x  p2_sum 0 xp2.xn xp2.xp 1

* ---------------------------------------------------------- P4
* Cs flipped to the output, Cf from the summing node to VCMO
XP4 p4_inp p4_inn p4_y2p p4_y2n vrefp vrefn vcmi vcmo ib2
+ lo hi lo hi lo hi lo hi lo hi hi lo hi lo hi hi lo vdda vssa mx2
Rp4ip p4_inp vcmo 1meg
Rp4in p4_inn vcmo 1meg
Rp4xp xp4.xp vcmi 1g
Rp4xn xp4.xn vcmi 1g
Rp4fp xp4.sa xp4.xn 1g
Rp4fn xp4.sb xp4.xp 1g
Ip4   p4_y2n p4_y2p dc 0 ac 1
Ep4o  p4_out 0 p4_y2p p4_y2n 1
Ep4x  p4_sum 0 xp4.xn xp4.xp 1

.control
option num_threads=1
op
ac lin 1 1meg 1meg

* ---------------------------------------------------------- factors
* At 1 MHz the capacitors set the ratio, which moved by under 0.1 %
* from 0.4 to 2.5 MHz at tt.  Above 10 MHz the resistance of CF_X in
* series with Cf lowers the P2 factor and raises the P4 factor (0.412
* and 0.444 at 25 MHz).  A phase beyond a few degrees means a network
* that is not in its phase.
let failed = 0
foreach net sh p2 p4
  let factor = -1
  let degrees = 1e99
  let ratio = v({$net}_sum) / v({$net}_out)
  let factor = mag(ratio)
  let degrees = abs(180 / pi * ph(ratio))
  if (factor < 0.1) | (factor > 1) | (degrees > 5)
    echo "feedback: $net gave $&factor at $&degrees degrees"
    let failed = 1
  end
  echo "feedback_$net = $&factor"
end

if failed = 1
  quit 1
end
echo "feedback: done"
.endc
