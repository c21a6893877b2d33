bias_start: start-up of the bias cell on a supply ramp

* The live operating point comes from a first analysis with the supply already up. The ramp then
* starts from a cell that is fully off, and each output is held to that live value, so a cell that
* stays off never passes.
.param ramp_us=0.1
.param live=1

* supply
* At live=1 the ramp starts at vdd, which gives the operating point its full supply.
vsupply supply 0 pwl(0 {vdd*live} {ramp_us*1u} {vdd})
rsupply supply vdd 10
vcm cm 0 pwl(0 {vdd*live/2} {ramp_us*1u} {vdd/2})
rcm cm vcm 100
ccm vcm 0 100p
* the ramp time as a node, read back by the control block
vramp ramp 0 {ramp_us}

xdut vdd 0 iota1 iota2 icmp1 icmp2 vcmi bias

* op-amp and comparator diodes
vmeter1 iota1 diode1 0
vmeter2 iota2 diode2 0
vmeter3 icmp1 diode3 0
vmeter4 icmp2 diode4 0
xdiode1 diode1 diode1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiode2 diode2 diode2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiode3 diode3 diode3 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdiode4 diode4 diode4 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VCMI reset load
* A 50 fF capacitor is charged at VCM and dumped onto VCMI every half period, about 15 fC a time,
* which stands for the summing-node and comparator resets of both loops.
vphase1 phase1 0 pulse(0 {vdd} 5n 1n 1n 238n 500n)
vphase2 phase2 0 pulse(0 {vdd} 255n 1n 1n 238n 500n)
xcharge vcm phase1 sample 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdump vcmi phase2 sample 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsample sample 0 cap_cmim w=5.77u l=5.77u
* Both switches are off at the operating point, and this node would float. 1 Gohm gives it a DC
* path for the operating point and draws 0.3 nA in the transient.
rsample sample 0 1g

.tran 1n {(ramp_us+20)*1u} 0 20n

.control
save vmeter1#branch vmeter2#branch vmeter3#branch vmeter4#branch vcmi vsupply#branch ramp

* live operating point
* ngspice falls back on a transient from rest when Newton, gmin and source stepping all fail, and
* reports that state as the operating point. The fallback is turned off, so a point that does not
* converge is an error in the log and voids the run.
optran 1 1 1 0 10u 0
op
let iota1_live = vmeter1#branch
let iota2_live = vmeter2#branch
let icmp1_live = vmeter3#branch
let icmp2_live = vmeter4#branch
let vcmi_live = v(vcmi)
let iota1_ua = iota1_live*1e6
let iota2_ua = iota2_live*1e6
let icmp1_ua = icmp1_live*1e6
let icmp2_ua = icmp2_live*1e6
let vcmi_mv = vcmi_live*1e3
let supply_ua = -vsupply#branch*1e6
print iota1_ua iota2_ua icmp1_ua icmp2_ua vcmi_mv supply_ua
let dead = (iota1_live lt 5e-6) or (iota2_live lt 5e-6) or (icmp1_live lt 2.5e-6) or (icmp2_live lt 2.5e-6)

if dead
  echo an output of the forced live state is under half its design current
  echo start_us = failed
else
  * supply ramp from an unpowered cell
  alterparam live=0
  reset
  run
  * worst relative error of the five outputs
  let error = abs(vmeter1#branch/op1.iota1_live - 1)
  let other = abs(vmeter2#branch/op1.iota2_live - 1)
  let error = (error + other + abs(error - other))/2
  let other = abs(vmeter3#branch/op1.icmp1_live - 1)
  let error = (error + other + abs(error - other))/2
  let other = abs(vmeter4#branch/op1.icmp2_live - 1)
  let error = (error + other + abs(error - other))/2
  let other = abs(v(vcmi)/op1.vcmi_live - 1)
  let error = (error + other + abs(error - other))/2
  meas tran settle when error=0.05 cross=last
  let last = length(error) - 1
  let ramp_end = v(ramp)[0]*1e-6
  * The last crossing must be the way in: still outside the band at the end means it never settled.
  if error[last] ge 0.05
    echo the outputs end outside the 5% band
    echo start_us = failed
  else
    * Timed from the end of the ramp, zero where the outputs settle while the supply still rises.
    let after = settle - ramp_end
    let start_us = (after + abs(after))/2*1e6
    let settle_us = settle*1e6
    print settle_us start_us
  end
end
.endc
.end
