* bias: beta-multiplier reference with start-up, op-amp and comparator currents, VCMI
* Each output sums a PTAT half from the beta multiplier and an equal half that falls with
* temperature, an NMOS gate-source voltage across rppd. The PTAT half alone falls by a third at
* ss_cold, the sum by a sixth, and the same mix through one rppd sets the VCMI level.
.subckt bias VDD VSS IOTA1 IOTA2 ICMP1 ICMP2 VCMI

* beta multiplier
* Unit current 1.25 uA. The wide side is eight separate copies of the diode device (K = 8), all in
* weak inversion, so the degeneration carries about n Vt ln 8, 72 mV at tt.
* PMOS units at 4/1 for about 0.45 V source-gate voltage, cascodes at half the length
xcore_mirror1 core_drain1 proportional VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcore_cascode1 core_gate cascode core_drain1 VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcore_mirror2 core_drain2 proportional VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcore_cascode2 proportional cascode core_drain2 VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The unit current through this resistor sets the cascode gate about 0.2 V below the PTAT gate at tt.
* That keeps every PMOS mirror saturated and leaves the output pins free up to 0.7 V at 1.08 V.
xcore_shift proportional cascode VSS rppd w=0.5u l=300u
* diode and its eight copies, 8/1 for weak inversion at 1.25 uA
xcore_diode core_gate core_gate VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcore_wide1 cascode core_gate degeneration VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcore_wide2 cascode core_gate degeneration VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcore_wide3 cascode core_gate degeneration VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcore_wide4 cascode core_gate degeneration VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcore_wide5 cascode core_gate degeneration VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcore_wide6 cascode core_gate degeneration VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcore_wide7 cascode core_gate degeneration VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcore_wide8 cascode core_gate degeneration VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* degeneration, about 56 kohm
xcore_degeneration degeneration VSS VSS rppd w=1u l=217u

* start-up
* While core_gate is low the pull-up holds kick high, and the injector pulls the cascode gate, and
* through the shift resistor the PTAT gate, towards core_gate. Once the core runs, the sense device
* (half the diode's width) pulls kick low. The pull-up is four minimum devices 10 um long in series,
* gated by stack_top, so it is fully on in the dead state and leaks under 0.1 uA once the core runs.
xstart_pull1 pull1 stack_top VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xstart_pull2 pull2 stack_top pull1 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xstart_pull3 pull3 stack_top pull2 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xstart_pull4 kick stack_top pull3 VDD sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xstart_sense kick core_gate VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xstart_inject cascode kick core_gate VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* falling half
* A half-unit stack of two NMOS diodes drives a follower at twice its width and current, so the
* follower's source repeats one gate-source voltage (about 0.3 V) across the rppd. The 2/2 size puts
* that voltage near threshold, where it falls with temperature while the PTAT half rises.
xstack_mirror stack_drain proportional VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstack_cascode stack_top cascode stack_drain VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstack_upper stack_top stack_top stack_mid VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstack_lower stack_mid stack_mid VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfollower complementary stack_top follower_source VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfollower_load follower_source VSS VSS rppd w=0.5u l=460u
* its PMOS diode, cascoded like the core
xcomplementary_mirror complementary_drain complementary VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcomplementary_cascode complementary cascode complementary_drain VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* op-amp currents
* Four units of each half give 10 uA, built from the comparator's devices so that every mirror
* finger is 4 um wide like the unit. The cascodes run at the unit's current density, so the mirrors
* see the same drain voltage as the core.
xiota1_proportional_a iota1_drain proportional VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xiota1_proportional_b iota1_drain proportional VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xiota1_complementary_a iota1_drain complementary VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xiota1_complementary_b iota1_drain complementary VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xiota1_cascode_a IOTA1 cascode iota1_drain VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xiota1_cascode_b IOTA1 cascode iota1_drain VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xiota2_proportional_a iota2_drain proportional VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xiota2_proportional_b iota2_drain proportional VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xiota2_complementary_a iota2_drain complementary VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xiota2_complementary_b iota2_drain complementary VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xiota2_cascode_a IOTA2 cascode iota2_drain VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xiota2_cascode_b IOTA2 cascode iota2_drain VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* comparator currents
* two units of each half, 5 uA, cascode at the unit's density
xicmp1_proportional icmp1_drain proportional VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xicmp1_complementary icmp1_drain complementary VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xicmp1_cascode ICMP1 cascode icmp1_drain VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xicmp2_proportional icmp2_drain proportional VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xicmp2_complementary icmp2_drain complementary VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xicmp2_cascode ICMP2 cascode icmp2_drain VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* VCMI level
* Half a unit of each half through one rppd. The PTAT part scales with n Vt ln 8 and the other with
* a gate-source voltage, both through resistor ratios, so the level stays near 0.3 V at every corner.
xlevel_proportional level_drain proportional VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlevel_complementary level_drain complementary VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlevel_cascode level cascode level_drain VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlevel_load level VSS VSS rppd w=0.5u l=456u

* VCMI buffer
* A PMOS-input amplifier drives an NMOS shunt against a fixed 20 uA source. At each phase edge the
* top-plate, summing-node and comparator resets return charge of either sign, up to about 150 fC,
* so the pin must source tens of microamps as well as sink them: the shunt turns off and the source
* recharges the decoupling within a few tens of nanoseconds, well inside the 235 ns to the next
* top-plate opening. Miller capacitance across the shunt keeps the loop stable into the decoupling.
* tail, two units (2.5 uA), so the amplifier slews the Miller node in about 20 ns
xbuffer_tail_proportional tail proportional VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbuffer_tail_complementary tail complementary VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* input pair, 4/1 for a few mV of offset, bulk on the tail for headroom at 1.08 V
xbuffer_reference drive level tail tail sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbuffer_feedback mirror VCMI tail tail sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* load, 2/1 at 1.25 uA
xbuffer_diode mirror mirror VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuffer_load drive mirror VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* shunt, 16/1: 20 uA at rest with its drain at 0.3 V, and several times that when VCMI is pushed up
xbuffer_shunt VCMI drive VSS VSS sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* source, eight units of each half (20 uA)
xbuffer_proportional VCMI proportional VDD VDD sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xbuffer_complementary VCMI complementary VDD VDD sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* Miller capacitor, 0.5 pF
xbuffer_miller drive VCMI cap_cmim w=18.26u l=18.26u
* decoupling, 2.3 pF, over 2 pF at the low capacitance corner
xdecouple VCMI VSS cap_cmim w=39u l=39u
.ends bias
