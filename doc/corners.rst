Corners, crossings and mismatch
===============================

The sign-off corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and
ff_cold (1.32 V, -40 C), with the passives at wcs for ss and bcs for ff. Every bench runs at all
four in the sign-off run, whose figures are in the README. Here we record the runs outside CI.

Crossings
---------

The specification's ranges also allow fast transistors hot at the low supply, and transistors
whose passives lean the other way. Each block's shortest bench was run once at these crossings,
with corners/crossings.toml (`signoff sim corners/crossings.toml BENCH --corner CROSSING
--schematic`), on the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figure
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - Result
   * - bias
     - bias_start
     - start_us, 0.1 us ramp (100 us ramp)
     - 0.35 (0)
     - 1.47 (0)
     - 0.48 (0)
     - met (10 us)
   * - ota
     - ota_stb
     - pm_deg, cm_pm_deg
     - 85.5, 77.4
     - 87.1, 76.6
     - 86.9, 77.8
     - met (55 deg)
   * - ota
     - ota_stb
     - gain_mid_db, gain_edge_db
     - 50.7, 37.9
     - 54.5, 53.2
     - 56.4, 55.7
     - recorded
   * - ota
     - gain_curve
     - carry_step_lsb
     - 0.041
     - 0.071
     - 0.082
     - met (0.2 LSB)
   * - ota
     - gain_curve
     - first_inl_lsb
     - 0.82
     - 0.034
     - 0.015
     - missed at ff_hot_low (0.5 LSB), listed
   * - switches, ladder
     - switch_rc
     - rc_ns
     - 1.36
     - 3.71
     - 0.79
     - met (5 ns)
   * - comparator
     - comp_offset, 10 samples
     - offset_mv sigma
     - 5.05
     - 4.08
     - 4.47
     - missed at ff_hot_low on 10 samples (5 mV), listed
   * - sccore, clkgen
     - loop_settle
     - sig_err_lsb, out_cm_mv, first_transfer_err_pct
     - 0.022, 5.3, 0.67
     - 0.0011, 4.4, 0.51
     - not finished
     - met where run; at ff_wcs the run did not finish within 30 minutes on a fully loaded machine

The table above comes from the schematic of commit ab78b61. At ff_hot_low the op-amp's gain at the
swing edge falls to 37.9 dB, and FIRST, which is not recirculated, takes 0.82 LSB of INL from it.
The comparator's offset sigma over ten samples was 5.05 mV there. The ladder's only other bench is
adc_dc, which was not run at the crossings.

After the CMFB and storage-path changes, ff_hot_low was run again with ota and sccore extracted
(`signoff sim corners/crossings.toml gain_curve ota_stb --corner ff_hot_low`, and comp_offset
with `--samples 50`).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ff_hot_low
     - Result
   * - ota_stb
     - pm_deg, cm_pm_deg
     - 86.7, 77.9
     - met (55 deg)
   * - gain_curve
     - carry_step_lsb
     - 0.177
     - met (0.2 LSB)
   * - gain_curve
     - first_inl_lsb
     - 0.90
     - missed (0.5 LSB), listed
   * - comp_offset, 50 samples
     - offset_mv sigma
     - 3.27
     - met (5 mV)

The comparator meets its row there over fifty samples. FIRST's INL is still missed, because
the op-amp's gain at the swing edge is lowest when fast transistors run hot at the low supply,
and it stays listed in signoff/pending.

gain_curve, ota_stb and comp_offset now take their bias and VCMI from the bias cell, ota_stb the
loop's own switches and FIRST's feedback factor, and loop_settle carries the comparators, the
d = 0 twin and the common-centroid array. These four benches were run again at the three
crossings on commit 3645358 with ota and sccore extracted (`signoff sim corners/crossings.toml
loop_settle ota_stb gain_curve comp_offset --corner ff_hot_low,ss_bcs,ff_wcs --samples 50`, run
outside CI, one run a crossing and 50 samples for comp_offset).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - Result
   * - ota_stb
     - pm_deg, cm_pm_deg
     - 78.2, 87.9
     - 84.8, 90.6
     - 80.5, 87.0
     - met (55 deg)
   * - ota_stb
     - gain_mid_db, gain_edge_db
     - 50.7, 36.7
     - 53.8, 52.3
     - 56.5, 55.7
     - recorded
   * - gain_curve
     - carry_step_lsb
     - 0.048
     - 0.055
     - 0.069
     - met (0.2 LSB)
   * - gain_curve
     - first_inl_lsb
     - 0.901
     - 0.044
     - 0.017
     - missed at ff_hot_low (0.5 LSB), listed
   * - comp_offset, 50 samples
     - offset_mv sigma (mean)
     - 3.02 (-0.56)
     - 2.56 (-2.47)
     - 2.82 (-0.07)
     - met (5 mV)
   * - loop_settle
     - sig_err_lsb, out_cm_mv, vcmi_dev_mv
     - 0.0055, 2.5, 0.79
     - 0.0006, 8.4, 0.24
     - stopped
     - met where run
   * - loop_settle
     - first_transfer_err_pct, first_ratio_err_pct
     - 0.79, 0.146
     - 0.52, 0.050
     - stopped
     - met where run
   * - loop_settle
     - pass_step_lsb, pass_err_lsb
     - 0.389, 0.262
     - 0.271, 0.482
     - stopped
     - pass_step missed at both (0.2 LSB), listed

The comparator's sigma is the sample deviation of the 50 runs' offset_mv, worked out from their
logs: --samples also drew mismatch samples of loop_settle, so the command was stopped once the
comparator's runs had ended, before it printed its table. At ff_wcs loop_settle stopped
with 'timestep too small' at 8.27 us, 20 ns after the clock edge that starts the measured half
period, with Newton failing at the supply node. The earlier run there did not finish within 30
minutes, so that crossing has no loop figures. FIRST's INL stays missed at ff_hot_low, because the
op-amp's gain at the swing edge is lowest when fast transistors run hot at the low supply. Three
attempts at more headroom for the stacked devices, run on the schematic, reached 0.78 LSB at best
and are recorded in doc/failures.rst. The step at the first decision reads 0.389 and 0.271 LSB
at the two crossings that ran, in line with 0.145 to 0.305 LSB at the sign-off corners (sign-off run of 6cd6e49).

Mismatch
--------

comparator_offset runs 50 fixed-seed samples at tt and offset_after_storage 20 at tt and
ss_cold, both in the sign-off run. `make mismatch` runs adc_dc at ss_cold, its four back-to-back
pairs from rest, for the nominal circuit and five fixed-seed mismatch samples, and writes each
sample's max_err_lsb to build/mismatch/max_err_lsb.md. It was run once outside CI on commit
3645358, with ota and sccore extracted, 24 pair runs on eight cores in 110 minutes beside other runs.

.. list-table::
   :header-rows: 1

   * - Run
     - max_err_lsb
     - first_err_lsb
     - second_err_lsb
     - cm_dev_mv
     - power_mw
     - codes 7 and 8
   * - nominal
     - 0.374
     - 0.450
     - 0.439
     - 7.38
     - 0.409
     - 868, 1017
   * - sample 1
     - 0.773
     - 0.334
     - 0.439
     - 6.20
     - 0.406
     - 869, 1017
   * - sample 2
     - 0.869
     - 0.450
     - 0.318
     - 6.23
     - 0.412
     - 868, 1016
   * - sample 3
     - 0.374
     - 0.450
     - 0.439
     - 16.46
     - 0.416
     - 868, 1017
   * - sample 4
     - 0.773
     - 0.334
     - 0.439
     - 5.05
     - 0.420
     - 869, 1017
   * - sample 5
     - 0.773
     - 0.334
     - 0.439
     - 12.87
     - 0.401
     - 869, 1017

Every sample meets dc_inputs (2 LSB) and conversion_cm (20 mV). Codes 1 to 6 are 6, 156, 297,
439, 583 and 725 in all six runs, and the samples move only codes 7 and 8, by one code, so five
samples of eight DC codes do not resolve a DNL of a fraction of an LSB. That is the model's part.
Of the figures, the common mode spreads most, from 5.1 to 16.5 mV over the samples.
