* comparator: capacitively coupled preamplifier and latch, decides (INP - INN) > (THP - THN)
.subckt comparator VDD VSS INP INN THP THN VCMI IBIAS TRK PRE LAT OUT

* clock inverses
* Small, each drives a few switch gates.
xtrkn trkb TRK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtrkp trkb TRK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtrdn trkd trkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtrdp trkd trkb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatn latb LAT VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlatp latb LAT VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* delayed reset for the threshold switches
* The far side must leave the threshold after the gates leave VCMI, so that the threshold
* switches' charge returns to VCMI rather than staying on the gates. At ss_cold they are off
* about 0.2 ns after PRE falls, 0.3 ns before TRK rises, so the tap never meets the residue.
xp1n preb PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1p preb PRE VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2n pred preb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2p pred preb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp3n predb pred VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3p predb pred VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* far side to residue
* Transmission gates, since the far side swings over VCM +- 0.3 V. 2.5u/5u is about 37 kohm at
* mid-rail at ss_cold and 1.08 V, 4.1 ns on the 100 fF input capacitor. The charge they leave on
* the held far side follows the residue level, which differs by 125 mV between the two sides at
* the DH and DL thresholds, so it becomes an offset that the dummies below take back.
xfrnp farp TRK INP VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xfrpp farp trkb INP VDD sg13_lv_pmos w=5u l=0.13u ng=2 as=0.95p ad=1.7p ps=5.76u pd=11.36u
xfrnn farn TRK INN VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xfrpn farn trkb INN VDD sg13_lv_pmos w=5u l=0.13u ng=2 as=0.95p ad=1.7p ps=5.76u pd=11.36u

* charge cancelling dummies
* Devices that turn on just after their switch turns off and take back its channel charge. They
* are as wide as the switch rather than half, because the far side receives more than half of
* it: at tt the systematic offset is -3.7 mV with these and -8.5 mV with half-size ones.
xdnp farp trkb farp VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xdpp farp trkd farp VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdnn farn trkb farn VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xdpn farn trkd farn VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* far side to threshold
* The far side must settle from the held residue to the tap within the 9 ns of PRE with the whole
* 100 fF on it. The same size as the residue switches, 4.1 ns on the input capacitor.
xftnp farp pred THP VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xftpp farp predb THP VDD sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xftnn farn pred THN VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xftpn farn predb THN VDD sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* input capacitors
* 8.16 um square gives 100 fF; their 0.12% mismatch is a gain error only.
xcinp farp gatep cap_cmim w=8.16u l=8.16u
xcinn farn gaten cap_cmim w=8.16u l=8.16u

* gate reset to VCMI
* NMOS alone, since the level is near 0.3 V. Small, to keep the injected charge near 0.2 fC.
* The gates are shorted together as well, so the differential reset does not wait on VCMI.
xrsp gatep PRE VCMI VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrsn gaten PRE VCMI VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xeq gatep PRE gaten VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias from IBIAS
* 5 uA in, mirrored 1:1 to a PMOS diode, then 1:4 to the preamplifier tail (20 uA).
* Long devices for a current that does not follow the drain voltage.
xbd IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbm pbias IBIAS VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp pbias pbias VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* preamplifier tail
* Wide for a low saturation voltage. At ss_cold and 1.08 V the pair's sources sit near 0.72 V,
* which leaves the tail 0.36 V.
xtail tail pbias VDD VDD sg13_lv_pmos w=16u l=1u ng=4 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* input pair
* PMOS in its own well tied to the sources, for headroom. 3 um2 each gives 1.8 mV of differential
* Vt sigma, and W/L of 48 gives gm/Id near 18 at 10 uA.
xinp ampp gatep tail tail sg13_lv_pmos w=12u l=0.25u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xinn ampn gaten tail tail sg13_lv_pmos w=12u l=0.25u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* Miller neutralization
* Off PMOS from each gate to the opposite output, whose two overlaps equal the pair's gate-drain
* overlap. Without them the preamplifier's gain turns that overlap into most of the gate
* capacitance, and 65% of the input reaches the gates rather than 77%.
xntp ampn gatep ampn VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xntn ampp gaten ampp VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* preamplifier loads
* 35 kohm at 10 uA puts the outputs near 0.35 V, low enough for the latch's PMOS inputs.
xldp ampp VSS VSS rppd w=0.5u l=66u
xldn ampn VSS VSS rppd w=0.5u l=66u

* regenerative latch
* PMOS StrongARM, active while LAT is high, outputs reset to VSS. ampp falls when INP wins,
* which steers current to decp. Inputs of 1.6 um2 and cross-coupled pairs longer than minimum
* keep the latch's own offset near 6 mV, which the preamplifier's gain of 5.7 divides.
xlt ltail latb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xlip midp ampp ltail VDD sg13_lv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlin midn ampn ltail VDD sg13_lv_pmos w=4u l=0.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlcpp decp decn midp VDD sg13_lv_pmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlcpn decn decp midn VDD sg13_lv_pmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlcnp decp decn VSS VSS sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlcnn decn decp VSS VSS sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* latch reset
* Small, since the whole low phase of LAT is there to discharge the internal nodes.
xrdp decp latb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdn decn latb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrmp midp latb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrmn midn latb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set and reset, active low
* Equal inverters, so both latch outputs see the same load.
xsin setb decp VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsip setb decp VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrin rstb decn VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrip rstb decn VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output latch
* NAND pair, holding the decision while the StrongARM resets.
xq1p hold setb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq2p hold holdb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq1n hold setb qs VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq2n qs holdb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb1p holdb rstb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2p holdb hold VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb1n holdb rstb bs VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2n bs hold VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffer
* Two stages sized for about 10 fF of gates and wiring.
xo1n outb hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo1p outb hold VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo2n OUT outb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo2p OUT outb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends comparator
