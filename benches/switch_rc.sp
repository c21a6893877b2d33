switch_rc: on-resistance of each mid-rail switch over its range, times its own capacitor

* Every switch that settles a level near VCM within a phase is copied here with its gate driven
* from VDD or VSS. Each sees 1 mV across it at a level swept over its range, so its current gives
* the on-resistance, and the worst resistance times its own capacitor is its RC.

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}

* Levels
* The mid-rail switches carry VCM +- 0.3 V. The switches at VCMI carry its level over the corners
* (0.28 to 0.32 V) with its 15 mV allowance, 0.25 to 0.35 V.
vspan level mid 0
vlow low 0 0.3
.param step=1m

* Bottom-plate transmission gate, as sccore_gate
xgate_n gate_a vdd gate_b 0 sg13_lv_nmos w=9u l=0.13u ng=2 as=1.71p ad=3.06p ps=9.76u pd=19.36u
xgate_p gate_a 0 gate_b vdd sg13_lv_pmos w=18u l=0.13u ng=2 as=3.42p ad=6.12p ps=18.76u pd=37.36u
vgate_a level gate_a 0
vgate_b gate_b level {step}

* Comparator far side to residue, as xfrnp and xfrpp
xresidue_n residue_a vdd residue_b 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xresidue_p residue_a 0 residue_b vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=0.95p ad=1.7p ps=5.76u pd=11.36u
vresidue_a level residue_a 0
vresidue_b residue_b level {step}

* Comparator far side to threshold, as xftnp and xftpp
xthreshold_n threshold_a vdd threshold_b 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xthreshold_p threshold_a 0 threshold_b vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
vthreshold_a level threshold_a 0
vthreshold_b threshold_b level {step}

* Ladder zero switch, as xn1 and xp1
xzero_n zero_a vdd zero_b 0 sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xzero_p zero_a 0 zero_b vdd sg13_lv_pmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
vzero_a level zero_a 0
vzero_b zero_b level {step}

* CMFB refresh switch, as the op-amp's xchargea1n and xchargea1p
xrefresh_n refresh_a vdd refresh_b 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xrefresh_p refresh_a 0 refresh_b vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
vrefresh_a level refresh_a 0
vrefresh_b refresh_b level {step}

* Top plate to VCMI, as xnv
xvcmi_n vcmi_a vdd vcmi_b 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vvcmi_a low vcmi_a 0
vvcmi_b vcmi_b low {step}

* Top plate to summing node, as xns
xsum_n sum_a vdd sum_b 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vsum_a low sum_a 0
vsum_b sum_b low {step}

* Summing-node reset, as xsrp
xreset_n reset_a vdd reset_b 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vreset_a low reset_a 0
vreset_b reset_b low {step}

* Comparator gate reset, as xrsp
xclear_n clear_a vdd clear_b 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vclear_a low clear_a 0
vclear_b clear_b low {step}

* Own capacitors at the corner
* One unit of a capacitor set, the comparator's input capacitor (also the size of the op-amp's
* CMFB refresh capacitor), the ladder's tap capacitors (the
* one across the taps and half of one to ground, since the zero switch shorts them differentially),
* and the top plate's three units. The summing node carries the op-amp's input pair, about 0.5 pF
* of gate, and is taken as one unit.
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=18.26u l=18.26u
vinput input 0 dc 0 ac 1
xinput input 0 cap_cmim w=8.16u l=8.16u
vacross across 0 dc 0 ac 1
xacross across 0 cap_cmim w=25.8u l=25.8u

.control
* own capacitors from their charging current at 1 MHz
ac lin 1 1meg 1meg
let unit_c = abs(imag(vunit#branch)) / (2 * pi * 1e6)
let input_c = abs(imag(vinput#branch)) / (2 * pi * 1e6)
let taps_c = abs(imag(vacross#branch)) / (2 * pi * 1e6) + unit_c / 2
let top_c = 3 * unit_c

* mid-rail switches
dc vspan -0.3 0.3 0.01
let points = length(v(level))
let gate_r = (v(gate_b) - v(level)) / abs(vgate_b#branch)
let residue_r = (v(residue_b) - v(level)) / abs(vresidue_b#branch)
let threshold_r = (v(threshold_b) - v(level)) / abs(vthreshold_b#branch)
let zero_r = (v(zero_b) - v(level)) / abs(vzero_b#branch)
let refresh_r = (v(refresh_b) - v(level)) / abs(vrefresh_b#branch)
let gate_rc_ns = vecmax(gate_r) * ac1.unit_c * 1e9
let residue_rc_ns = vecmax(residue_r) * ac1.input_c * 1e9
let threshold_rc_ns = vecmax(threshold_r) * ac1.input_c * 1e9
let zero_rc_ns = vecmax(zero_r) * ac1.taps_c * 1e9
let refresh_rc_ns = vecmax(refresh_r) * ac1.input_c * 1e9
print gate_rc_ns residue_rc_ns threshold_rc_ns zero_rc_ns refresh_rc_ns

* switches at VCMI
dc vlow 0.25 0.35 0.01
let low_points = length(v(low))
let vcmi_r = (v(vcmi_b) - v(low)) / abs(vvcmi_b#branch)
let sum_r = (v(sum_b) - v(low)) / abs(vsum_b#branch)
let reset_r = (v(reset_b) - v(low)) / abs(vreset_b#branch)
let clear_r = (v(clear_b) - v(low)) / abs(vclear_b#branch)
let vcmi_rc_ns = vecmax(vcmi_r) * ac1.top_c * 1e9
let sum_rc_ns = vecmax(sum_r) * ac1.top_c * 1e9
let reset_rc_ns = vecmax(reset_r) * ac1.unit_c * 1e9
let clear_rc_ns = vecmax(clear_r) * ac1.input_c * 1e9
let unit_pf = ac1.unit_c * 1e12
print unit_pf vcmi_rc_ns sum_rc_ns reset_rc_ns clear_rc_ns

* worst of all
* A sweep that stopped short leaves fewer points, and then no rc_ns is printed.
let rc_ns = dc1.gate_rc_ns
let rc_ns = (rc_ns + dc1.residue_rc_ns + abs(rc_ns - dc1.residue_rc_ns)) / 2
let rc_ns = (rc_ns + dc1.threshold_rc_ns + abs(rc_ns - dc1.threshold_rc_ns)) / 2
let rc_ns = (rc_ns + dc1.zero_rc_ns + abs(rc_ns - dc1.zero_rc_ns)) / 2
let rc_ns = (rc_ns + dc1.refresh_rc_ns + abs(rc_ns - dc1.refresh_rc_ns)) / 2
let rc_ns = (rc_ns + vcmi_rc_ns + abs(rc_ns - vcmi_rc_ns)) / 2
let rc_ns = (rc_ns + sum_rc_ns + abs(rc_ns - sum_rc_ns)) / 2
let rc_ns = (rc_ns + reset_rc_ns + abs(rc_ns - reset_rc_ns)) / 2
let rc_ns = (rc_ns + clear_rc_ns + abs(rc_ns - clear_rc_ns)) / 2
if (dc1.points eq 61) and (low_points eq 11)
  print rc_ns
else
  echo a sweep stopped short
end
.endc
.end
