* ladder: thresholds at +-R/4 from VREFP and VREFN, shorted together for the last decision
.subckt ladder VDD VSS VREFP VREFN ZERO THP THN

* eight equal rppd units, 3 + 2 + 3
* 6.4 kohm each (24 squares of 260 ohm less heads) keeps the string at 10 uA for R = 0.5 V
xr1 VREFP u1 VSS rppd w=1u l=24u
xr2 u1 u2 VSS rppd w=1u l=24u
xr3 u2 THP VSS rppd w=1u l=24u
xr4 THP mid VSS rppd w=1u l=24u
xr5 mid THN VSS rppd w=1u l=24u
xr6 THN u5 VSS rppd w=1u l=24u
xr7 u5 u6 VSS rppd w=1u l=24u
xr8 u6 VREFN VSS rppd w=1u l=24u

* tap decoupling
* Each comparator pulls about 30 fC from a tap when it resets onto the threshold; 1 pF across the
* taps and 0.5 pF to ground hold the dip to a few mV, well inside the redundancy.
xcd THP THN cap_cmim w=25.8u l=25.8u
xcp THP VSS cap_cmim w=18.26u l=18.26u
xcn THN VSS cap_cmim w=18.26u l=18.26u

* zero switch
* One transmission gate joins the taps, so both sit at the midpoint. It discharges the 1 pF across
* the taps and half of each 0.5 pF to ground, so 24u/48u (about 3 kohm at mid-rail at ss_cold and
* 1.08 V) brings them together in about 4 ns. Against the ladder's 12.8 kohm between the taps it
* leaves a few mV of differential threshold, which only shifts the whole transfer curve.
xn1 THP ZERO THN VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xp1 THP zerob THN VDD sg13_lv_pmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
* inverter for the PMOS gate, about 80 fF
xpi zerob ZERO VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xni zerob ZERO VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ladder
