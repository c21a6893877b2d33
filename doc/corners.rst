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

gain_curve and ota_stb now take their bias and VCMI from the bias cell, and ota_stb the loop's own
switches and FIRST's feedback factor. Rerun at ff_hot_low with ota extracted, gain_curve gives
first_inl 0.919 LSB, still missed. Three attempts at more headroom for the stacked devices, run on
the schematic, reached 0.78 LSB at best and are recorded in doc/failures.rst. ota_stb was not
rerun at the crossings after that change.

Mismatch
--------

comparator_offset runs 50 fixed-seed samples at tt and offset_after_storage 20 at tt and
ss_cold, both in the sign-off run. `make mismatch` runs adc_dc at ss_cold over five
fixed-seed samples and writes each sample's max_err_lsb to build/mismatch/max_err_lsb.md.
`make mismatch` has not been run yet: its 54 whole-converter conversions (five samples and the
nominal run, nine conversions each) take about two hours of eight cores with ota and sccore
extracted. It stays listed in
signoff/pending.
