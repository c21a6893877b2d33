Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan.
Each finding below gives its failing case, its severity, the fix taken and the run that covers
it, with what that run shows in this version. A second reading of the plan, also without
simulation, gave the cases C1 to C5; those that held are entered here too. Figures name the run
that made them and come from the schematic; the adc_dc figures are those of the README's table.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - R1
     - Nine 1.5-bit decisions give codes 0 to 1022 only.
     - Serious
     - A tenth decision b10 on r10 against zero (ZERO shorts the ladder taps); the sequencer adds it.
     - seq_tb: the all-ones and all-zeros decision streams give 1023 and 0, met (failures = 0).
       adc_dc: inputs 1.6% inside each end of full scale give codes 6 and 1017 at tt, met; at
       ss_cold the low end gives code 0 (pending).
   * - R2
     - The reference, transferred in FIRST, is one pass ahead, so full scale closes to 0.963 R.
     - Serious
     - The reference loop waits through FIRST and makes P = R/2 in the next half period, so both
       loops make the same number of passes.
     - adc_dc end inputs give codes 6 and 1017 at tt. The model agreement row is not built yet.
   * - R3
     - Fixed +-R/4 thresholds against a shrinking reference leave 0.4 LSB of DNL in the last
       decision.
     - Serious
     - The last decision is made against zero.
     - Built. model_dnl_yield is not built yet (signoff/pending).
   * - R4
     - Gain compression at the swing edge is not cancelled when the reference sits at the edge.
     - Serious
     - P = R/2 sits mid-swing, both Ca and Cb of the signal loop subtract it; gain budget of 46 dB
       at +-0.25 V a side at ss_cold.
     - Built. ota_stb prints the gain: 51 to 57 dB at mid-swing and 43 to 56 dB at the edge over
       the corners (schematic, ota_stb at each corner), so the 60 dB and 46 dB budgets are missed.
       The model with the measured DC curve is not built yet.
   * - R5
     - Op-amp offset adds V_os/beta to every reference pass and bends the weights.
     - Serious
     - Each op-amp stores its offset in TRACK through an auxiliary pair, inputs held at VCMI.
     - Built. A tt transient with a 5 mV offset put in left 43 to 54 uV input-referred against the
       35 uV budget (schematic, a scratch run of the op-amp alone). The mismatch run with storage
       is not built yet.
   * - R6
     - Cascade settling of the signal loop behind the reference loop.
     - Serious
     - loop_settle drives the signal loop from the transistor reference loop.
     - loop_settle: 0.094 LSB for the signal loop and 0.42 LSB for the reference loop, worst
       over the corners (sign-off run), met.
   * - R7
     - Mid-rail switch dead zone at 1.08 V and ss_cold.
     - Serious
     - Sampling RC under 5 ns at VCM with 1.08 V of gate drive at ss_cold.
     - Not met. The 4u/8u transmission gate measures 1.1 kohm at mid-rail at tt and 18.7 kohm at
       ss_cold, 1.08 V (schematic, a DC sweep of the gate alone), which is 19 ns on the 1 pF of
       Ca and Cb. Open in signoff/pending.
   * - R8
     - No input headroom for the comparator pair at 1.08 V.
     - Serious
     - Residue and threshold through 100 fF capacitors, the pair side reset to VCMI; PMOS pair.
     - comp_offset: sigma 2.5 to 2.9 mV over 50 samples at each corner (schematic), met. A
       1 mV overdrive was decided correctly at ss_cold, 1.08 V, in a scratch run of the
       comparator alone.
   * - R9
     - FIRST is not recirculated, so the gain curve maps straight onto the input.
     - Minor
     - FIRST is a flip-around transfer. Both Ca and Cb sample the input and become the feedback
       capacitors, with Cf at VCM, so its feedback factor, about 0.6, equals that of the
       reference loop's first transfer.
     - Built. adc_dc meets 2 LSB at tt, ss_hot and ff_cold and misses it at ss_cold (4.2 LSB,
       pending); model_inl is not built yet.
   * - R10
     - The noise budget counted only the input kT/C.
     - Minor
     - The model sums every term from .noise.
     - Not built yet (the model).
   * - R11
     - The redundancy margin was overstated.
     - Minor
     - The asymmetric window is stated and used by the model.
     - seq_tb converts twelve inputs with threshold offsets of +0.11 and -0.07 R, and of -0.09
       and +0.12 R, and gets the ideal code, met. The model is not built yet.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - C1
     - Op-amp gain depends on output voltage, so the loops do not share one gain error. With the
       reference at mid-swing the case's premise (reference at the swing edge) no longer holds,
       but the difference in 1/A between the residue's level and P's still writes a step at
       each carry.
     - Serious
     - A limit on the change of 1/A over the swing, and the model fed with the measured gain
       against output voltage.
     - Still open (signoff/pending). ota_stb prints gain at mid-swing and at the edge; the limit
       and the model are not built yet.
   * - C2
     - A start-up row that times currents against their own final value passes a bias that never
       starts.
     - Serious
     - bias_start compares each output with its value at the live operating point of the corner,
       and fails when an output never reaches it.
     - Fixed. bias_start meets its row at each corner. With the start-up device removed in a
       scratch copy the core still started, because the kit's models leave it no stable off
       state, so the bench could not be shown to catch that fault.
   * - C3
     - Inputs near both ends clip when the first signal pass and the first reference pass have
       different gains.
     - Serious
     - The signal loop's FIRST and the reference loop's first transfer use the same network (two
       units as feedback, one unit at VCM), so their gain errors cancel and full scale stays at R.
     - adc_dc inputs at +-0.984 of full scale convert without clipping at tt, ss_hot and
       ff_cold; at ss_cold the low end clips (pending).
   * - C4
     - Charge left on the op-amp inputs from the last residue changes the signal and reference
       gains unequally.
     - Serious
     - Both op-amps' inputs are reset to VCMI whenever no capacitor set is on them, in every
       non-overlap gap.
     - Fixed in sccore. The model term for what remains is not built yet.
   * - C5
     - Fixed thresholds spoil the last decision once the reference has shrunk.
     - Serious
     - Handled by R1 and R3: the last decision is made against zero.
     - Already handled. model_dnl_yield is not built yet.

Findings of the review of the first build
-----------------------------------------

The first build was read as netlists and waveforms (loop_settle at tt and ss_cold with the
op-amps' outputs, VCMI and the CMFB control nodes saved), and the amended plan was read once more
for faults at limits, errors and mode changes. The figures below come from the schematic unless
marked otherwise. Figures marked extracted come from the sign-off run of commit c52de74, with ota
and sccore drawn and extracted, recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - R12
     - The common mode is off from power-up: the CMFB control node carried 2 pF of sink gates
       against 150 fF of switched capacitance, and the benches preset it with .ic.
     - Serious
     - Small CMFB devices of their own (20 um2 of gate), 100 fF refresh capacitors equal to the
       sense capacitors, a reference diode made of half a CMFB device, and no .ic in any bench.
     - loop_settle from rest, out_cm_mv: 5.6, 1.9, 6.5 and 13.8 mV at tt, ss_hot, ss_cold and
       ff_cold (extracted), met against 20 mV, after the discharge-side CMFB switches went to
       0.3u/0.6u and the drawing's CMFB sinks to the schematic's fingers (doc/failures.rst). The
       loss at ss_cold that this finding was blamed for had another cause, the low-half enable
       latch.
   * - R13
     - VCMI is pulled around by the charge that the resets return.
     - Serious
     - The VCMI buffer sources 20 uA instead of 2.5 uA and its amplifier slews four times faster.
     - loop_settle, vcmi_dev_mv: 0.46, 3.7, 0.94 and 0.15 mV at tt, ss_hot, ss_cold and ff_cold
       (extracted), met against 15 mV.
   * - R14
     - Settling judged against a wrong final value.
     - Serious
     - loop_settle prints the first transfers: P against R/2, and FIRST against its input at 0.26
       and +-0.984 of full scale.
     - first_transfer_err_pct 0.62 to 1.43%, worst at ff_cold (extracted), met against 2%.
   * - R15
     - The gain-curve check could not fail.
     - Serious
     - gain_curve sweeps the op-amp's DC transfer at VCM and 20 mV either side, and computes the
       step at the major carry with 9 mV of comparator offset (3 sigma of comp_offset) and the
       endpoint-fit INL of FIRST. The op-amp's gain is 50.5 to 55.7 dB at mid-swing, under the
       plan's 60 dB, but these two figures, which are what the gain budget stood for, are met.
     - carry_step 0.063 and 0.101 LSB at ss_cold and ss_hot (extracted ota), met against 0.2 LSB;
       first_inl 0.34 LSB at ss_hot, met against 0.5 LSB, and 0.90 LSB at the ff, 1.08 V, 85 C
       crossing, where the edge gain is lowest (listed in signoff/pending).
   * - R16
     - loop_settle's short TRACK stored offsets before the bias was live.
     - Serious
     - Reset is held for 3 us, the start-up time, and loop_settle runs the product's ten-period
       TRACK after it.
     - bias_start: 1.54 us at ss_cold after a 0.1 us ramp, within the 3 us. loop_settle runs
       this sequence at every corner.
   * - R17
     - Reference settling was never shown at the full step.
     - Serious
     - loop_settle now makes the full 250 mV first transfer. The 9u/18u switches add about 0.19 pF
       to the reference loop's load.
     - loop_settle, recirculating passes with d = +-1 included: ref_err_lsb 0.082 and sig_err_lsb
       0.425 LSB at ss_hot, met against 0.5 LSB. The phases start at most 18.5 ns after the edge,
       leaving 230 ns (extracted, `signoff sim` on this version).
   * - R18
     - Eight runs from rest are eight first conversions.
     - Serious
     - adc_dc converts its eight inputs as four pairs back to back from rest, four of them as
       second conversions, and takes power over a second conversion.
     - repeat_err_lsb was 0 at every corner in the sign-off run of f7f7026 (extracted). The pairs
       now print second_err_lsb, the endpoint-fit error of the four second conversions, beside
       max_err_lsb.
   * - R19
     - The first-transfer rows bound each loop alone.
     - Minor
     - first_ratio_err_pct, the ratio of FIRST's gain to P's.
     - 0.015 to 0.041%, worst at ss_hot (extracted, sign-off run of f7f7026), met against 1%.
   * - R20
     - Switch RC was counted on two units.
     - Minor
     - switch_rc takes each switch on its own capacitor; the bottom-plate gates are 9u/18u.
     - rc_ns 4.53 ns at ss_cold, met against 5 ns.
   * - R21
     - CI under 40 minutes is not supported.
     - Minor
     - adc_dc runs its nine conversions at once within the cores; the aim is 45 minutes.
     - 85 minutes for the whole sign-off run of f7f7026 on 8 cores with ota and sccore extracted
       and their fingers merged, against 111 minutes unmerged (listed).

Findings of the third review
----------------------------

The drawn converter was read as netlists, benches, extracted netlists and sign-off logs. Figures
marked loop_settle come from that bench with ota and sccore extracted, run outside CI on the
commit that first carried the common-centroid array. The other figures name their runs.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - R22
     - The step at the first decision is unmeasured, and the drawn loops carry about 0.9 LSB of
       DNL at +R/4.
     - Serious
     - loop_settle loads the residue with both comparators on the ladder and runs a d = 0 twin
       with a reference loop of its own, and prints pass_step_lsb. The comparators' residue
       switches open 1 ns after each edge, after the sampling set's top plates. The capacitor
       array is common-centroid (R26).
     - pass_step 0.898 LSB at tt with the old array, and 0.253, 0.145, 0.259 and 0.305 LSB at
       tt, ss_hot, ss_cold and ff_cold with the new one in the sign-off run of 6cd6e49, against
       0.2 LSB: listed. The comparator
       switches are refuted as the cause (-0.829 to -0.825 LSB); the array removed most of the
       step. The rest is the input pair's gate-drain coupling, shown by ideal op-amps (+0.002 LSB)
       and by that coupling added back (-0.310 LSB). A short across the outputs between phases
       gives 0.041 LSB at tt but 0.247 LSB at ss_cold on the schematic, so it is not taken
       (doc/failures.rst).
   * - R23
     - The loop rows see no static pass error and watch one set per loop.
     - Serious
     - loop_settle runs two more half periods and prints pass_err_lsb, each residue against its
       own inputs and the reference loop's gain on the same set, both sets of both loops.
     - pass_error 0.183, 0.154, 0.430 and 0.204 LSB at tt, ss_hot, ss_cold and ff_cold in the
       sign-off run of 6cd6e49, met against 0.5 LSB.
   * - R24
     - The common mode is read in two of about twenty amplify phases.
     - Serious
     - adc_dc prints cm_dev_mv, the worst deviation at the end of every half period from FIRST to
       the last decision in both conversions of every pair; project row conversion_cm.
     - conversion_cm 5.9, 0.66, 7.4 and 13.7 mV at tt, ss_hot, ss_cold and ff_cold in the
       sign-off run of 6cd6e49, met against 20 mV; 5.1 to 16.5 mV over five mismatch samples at
       ss_cold (doc/corners.rst).
   * - R25
     - No headroom for FIRST's swing at 1.08 V, fast and hot.
     - Serious
     - Not fixed. Three attempts at wider stacked devices and replicas reached 0.78 LSB at best on
       the schematic; the lv devices' saturation voltage stays near 4.5 kT/q in weak inversion.
       A gain-boosted cascode is what would reach the row.
     - gain_curve at ff_hot_low with the bias cell: first_inl 0.901 LSB against 0.5 LSB on commit 3645358, listed
       (doc/corners.rst, doc/failures.rst).
   * - R26
     - The capacitor array is not common-centroid.
     - Serious
     - Each of Ca, Cb and Cf is two 0.25 pF half units, point-symmetric about each set's block
       centre, p beside its n twin, a dummy ring and equal 3.7 um gaps, drawn net by net.
     - signal_loop.toml DRC and LVS clean; top-plate wiring 24.3 fF on both sets (was 80 and 97
       fF) and 5.6 fF on each summing node (was 43); tests/test_signal_loop.py checks the
       centroids.
   * - R27
     - Block benches ran on ideal bias and stand-in switches.
     - Moderate
     - ota_stb, gain_curve and comp_offset take the bias cell; ota_stb takes the loop's switches
       and judges FIRST as well as the conversion pass; a failed operating point now voids a run.
     - ota_stb pm_deg, the worst of FIRST, the conversion pass and each op-amp's offset-storage
       loop in TRACK, 80.6 at tt and 62.7 at ss_cold, where the storage loop sets it (`signoff sim`
       on this version); comp_offset 2.67 mV at tt, met.
   * - R28
     - The CMFB reference diode is at the wrong density.
     - Moderate
     - Not taken. The CMFB devices carry 12.6 uA, not 10 uA, because the tail gives 68 uA, so
       the built diode's 1.25 uA/um matches what they carry. One finger at 1.0 uA/um moves the
       output common mode 7 to 16 mV in an ideal-hold bench (doc/failures.rst).
     - common_mode and conversion_cm in the sign-off run.
   * - R29
     - CMFB and storage pairs are not a-b-b-a, and the refresh plates sit beside the clocks.
     - Minor
     - Both pairs stand a-b-b-a. The refresh plates are not shielded: shielded, loop_settle read
       20.08 mV of common mode at ff_cold, because the clock feedthrough had offset part of the
       reference diode's error (doc/failures.rst).
     - signal_loop.toml LVS; common_mode 14.35 mV at ff_cold with the plates as built.
   * - R30
     - Records say more than the runs.
     - Minor
     - The README takes its figures from one named sign-off run and marks first_inl as missed at
       the crossing; comparator_offset is said to run at tt.
     - README, from the sign-off run of 6cd6e49 on a clean clone (74 minutes on 8 cores).
   * - R31
     - The layout script is a placer and channel router.
     - Minor
     - The array, its top plates, summing nodes and their switches are drawn explicitly. The other
       switches and the drivers still go through the row placer, and the script grew from 744
       to 908 lines.
     - layout/signal_loop.py, partly done.
