comp_offset: input-referred offset of the comparator, found by a search over the residue

.param vin=0.125
.param vcm={vdd/2}

* supply and bias
* The bias cell gives the comparator its 5 uA on ICMP1 and VCMI with its own buffer and decoupling.
vsupply vdd 0 {vdd}
xbias vdd 0 spare1 spare2 ibias spare3 vcmi bias

* residue from the signal op-amp
vresp resp 0 {vcm + vin/2}
rresp resp inp 100
vresn resn 0 {vcm - vin/2}
rresn resn inn 100

* threshold taps at +R/4
* The ladder's tap impedance and its decoupling, so the charge each reset takes is seen.
vtapp tapp 0 {vcm + 0.0625}
rtapp tapp thp 12k
vtapn tapn 0 {vcm - 0.0625}
rtapn tapn thn 12k
ctaps thp thn 1p
ctapp thp 0 0.5p
ctapn thn 0 0.5p

* timing of a half period
* Clock edges at 0 and 250 ns. The run opens in reset (PRE high) so that its operating point
* has no floating node, then follows the real sequence, and the decision at 251 ns is measured.
vtrk trk 0 pwl(0 0 15.5n 0 15.7n {vdd} 250.3n {vdd} 250.5n 0)
vpre pre 0 pwl(0 {vdd} 15n {vdd} 15.2n 0 256n 0 256.2n {vdd})
vlat lat 0 pulse(0 {vdd} 1n 0.2n 0.2n 14.3n 250n)

xdut vdd 0 inp inn thp thn vcmi ibias trk pre lat out comparator
cload out 0 10f

.control
save out vdd
* Each run starts from its operating point. ngspice falls back on a transient from rest where
* Newton, gmin and source stepping fail, and 266 ns is too short for the bias cell to start, so
* the fallback is turned off: the bias cell must start in the DC solution itself.
optran 1 1 1 0 10u 0
* search window of +-50 mV around the threshold, 10 halvings to 0.1 mV
let low = 0.075
let high = 0.175
let moved_low = 0
let moved_high = 0
let valid = 1
let step = 0
while step < 10
  let middle = (low + high) / 2
  alterparam vin = $&middle
  reset
  tran 2n 266n
  meas tran early find v(out) at=258n
  meas tran late find v(out) at=265n
  let supply = v(vdd)[0]
  * a decision must be at a rail by 8 ns and hold to 15 ns
  if abs(early - late) > 0.1 * supply
    let valid = 0
  end
  if abs(early - supply / 2) < 0.3 * supply
    let valid = 0
  end
  if early > supply / 2
    let high = middle
    let moved_high = 1
  else
    let low = middle
    let moved_low = 1
  end
  let step = step + 1
end
if valid = 0
  echo "Error: a decision was not at a rail by 8 ns or changed before 15 ns"
else
  if moved_low = 0 | moved_high = 0
    echo "Error: the trip point lies outside the search window"
  else
    let offset_mv = 1000 * ((low + high) / 2 - 0.125)
    print offset_mv
  end
end
.endc
.end
