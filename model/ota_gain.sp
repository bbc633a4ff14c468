* ------------------------------------------------------------------
* ota_gain.sp  OTA gain over the output swing and loop bandwidth
* ------------------------------------------------------------------
* Body of a deck that model/run_model.py completes with the corner
* header and the cells.  The OTA closes through behavioural feedback of
* factor beta, which sets each output level, and the AC run then gives the
* small-signal gain at that level as the output over the OTA's own
* input, so neither the offset nor the solver's tolerance enters.  The
* ota cell stands for both OTAs, since the drawn stage's netlist holds
* OTA2 flattened.
.option reltol=1e-4

.param beta  = 0.45
.param level = 0

* ---------------------------------------------------------- supplies and bias
Vdda   vdda 0 {vdd}
Vrefp  vrefp 0 1.3
Vrefn  vrefn 0 0.5
Iibias 0 ibias 10u
XBIAS ibias vrefp vrefn vcmi vcmo vthp vthn ib1 ib2 ib3 ib4 vdda 0 bias

* ---------------------------------------------------------- feedback
* vid = vs - beta (OUTP - OUTN), with OUTP - OUTN = +A vid
Vs vs 0 dc {beta * level} ac 1
Bp inp 0 v = v(vcmi) + 0.5 * (v(vs) - {beta} * (v(outp) - v(outn)))
Bn inn 0 v = v(vcmi) - 0.5 * (v(vs) - {beta} * (v(outp) - v(outn)))

XOTA inp inn outp outn vcmo ib1 0 vdda vdda 0 ota

* Y2 in P4: Ch through SH_LOOP, Cs in the loop, test-bus gates and
* wire, about 1.5 pF a side (an estimate)
Clp outp 0 1.5p
Cln outn 0 1.5p

.control
option num_threads=1

* ---------------------------------------------------------- gain table
* differential output from -0.8 to 0.8 V, Y2's full swing
let failed = 0
foreach out -0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8
  alterparam level = $out
  reset
  op
  let vdc = v(outp) - v(outn)
  set level_now = "$&vdc"
  ac lin 1 1 1
  let gain = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
  echo "gain_point $level_now $&gain"
  destroy all
end

* ---------------------------------------------------------- bandwidth
* frequency where |A| falls to 1, at mid-scale
alterparam level = 0
reset
ac dec 20 1k 2G
let magnitude = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
let unity = 1e99
meas ac unity when magnitude=1 fall=1
if unity > 1e90
  let failed = 1
end
echo "unity_hz = $&unity"

if failed = 1
  echo "ota_gain: a figure could not be read"
  quit 1
end
echo "ota_gain: done"
.endc
