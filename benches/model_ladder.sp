model_ladder: the comparators' differential thresholds from the ladder's operating point

* Each of two ladders has its own copy of the bench's references, VCM +- 0.25 V through 100 ohm
* with 100 pF, one with ZERO low for the conversion cycles and one with ZERO high for the last
* decision. The ladder's current through the 100 ohm sets the reference that both loops see. DH
* compares the residue with THP - THN and DL the crossed residue with the same taps, so the low
* threshold is the negative of the tap difference.
vdd vdd 0 {vdd}
vrefp refpsource 0 {vdd/2 + 0.25}
rrefp refpsource vrefp 100
crefp vrefp 0 100p
vrefn refnsource 0 {vdd/2 - 0.25}
rrefn refnsource vrefn 100
crefn vrefn 0 100p
xconvert vdd 0 vrefp vrefn zerolow thp thn ladder
vlow zerolow 0 0
vzrefp zrefpsource 0 {vdd/2 + 0.25}
rzrefp zrefpsource zrefp 100
czrefp zrefp 0 100p
vzrefn zrefnsource 0 {vdd/2 - 0.25}
rzrefn zrefnsource zrefn 100
czrefn zrefn 0 100p
xlast vdd 0 zrefp zrefn zerohigh zthp zthn ladder
vhigh zerohigh 0 {vdd}

.control
set num_threads=1
optran 1 1 1 0 10u 0
op
let reference = v(vrefp) - v(vrefn)
let high = v(thp) - v(thn)
let low = v(thn) - v(thp)
let zero = v(zthp) - v(zthn)
echo ladder_reference_v = $&reference
echo threshold_high_v = $&high
echo threshold_low_v = $&low
echo threshold_zero_v = $&zero
.endc
.end
