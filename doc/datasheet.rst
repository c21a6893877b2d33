iricycle-adc datasheet
======================

iricycle-adc is a 10-bit, 100 kS/s cyclic ADC for the housekeeping channel of a power-management
chip on IHP SG13G2. It converts a 1.0 V peak-to-peak differential input from a 1.2 V supply with
a 2 MHz clock, 20 clock periods per conversion. A second loop, a copy of the signal loop,
recirculates the reference, so the reference that each cycle subtracts carries the same loop-gain
error as the residue, and the code weights stay binary without a high-gain op-amp or trimmed
capacitors. Each of nine cycles makes a 1.5-bit decision against +-R/4, and a last decision
against zero completes the 1024 codes.

The analog core is the subcircuit ``adc_core`` (circuits/adc_core.sp). The sequencer
(rtl/sequencer.sv) drives its modes from the clock and assembles the code.

Pins
----

.. list-table:: adc_core
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - VINP, VINN
     - in
     - differential input, VCM +- 0.25 V a side at full scale
   * - VREFP, VREFN
     - in
     - reference, VCM +- 0.25 V (R = 0.5 V differential), from a buffer of about 100 ohm with
       100 pF, which carries the ladder's 10 uA
   * - VCM
     - in
     - common mode, VDD/2
   * - CLK
     - in
     - 2 MHz, 50% duty
   * - TRACK, AZ, FIRST, CONV, ZERO
     - in
     - modes from the sequencer
   * - DH, DL
     - out
     - residue above +R/4 and below -R/4 (above zero for the last decision), to the sequencer

.. list-table:: sequencer
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clock
     - in
     - CLK, 2 MHz
   * - reset
     - in
     - asynchronous, active high; may be released at any phase of the clock
   * - high, low
     - in
     - DH and DL
   * - track, autozero, first, convert, zero
     - out
     - TRACK, AZ, FIRST, CONV and ZERO of adc_core
   * - code[9:0]
     - out
     - the last conversion's code, 0 to 1023, straight binary, 512 at zero input
   * - valid
     - out
     - high for one clock period when a new code is on code[9:0]

Conversion timing
-----------------

A conversion takes 20 clock periods (10 us) and the next one follows at once. Each half period is
250 ns. The comparators latch 2.5 ns after the clock edge, and the amplify phases start on a 9 ns
tap of the clock generator, 9.9, 13.0, 18.0 and 18.5 ns after the edge at ff_cold, tt, ss_hot and
ss_cold (loop_settle, `signoff sim` on this version), so each loop has 230 ns to settle at every
corner.

.. list-table::
   :header-rows: 1

   * - Clock periods
     - Mode
     - What happens
   * - 0 to 9
     - TRACK
     - the signal loop's set A tracks VIN, the reference loop's set A tracks VREF, every Cf is reset;
       AZ stores each op-amp's offset in periods 1 to 8, and the storage switches open 39 to 62 ns
       after AZ falls (schematic)
   * - 10, high half
     - FIRST
     - flip-around transfer of the input; the reference loop waits; d1 is latched at the falling edge
   * - 10 low to 14 high
     - CONV
     - eight more cycles, d2 to d9 latched at each edge; the reference loop makes P = R/2 in 10 low
       and then carries it
   * - 14 low
     - CONV, ZERO
     - the thresholds are shorted and the last decision b10 is made against zero
   * - 16
     - valid
     - code = 511 + sum(d_k 2^(9-k)) + b10 on code[9:0], valid high for one period

After power-up, reset must be held until the bias and the common-mode feedback have settled. The
bias is up 1.54 us after a 0.1 us supply ramp at ss_cold (bias_start, schematic), and every bench
holds reset for 3 us, which is the start-up time that this datasheet states. The first conversion
after reset is then as good as any other (adc_dc converts each input first or second after
power-up).

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - input
     - +-0.5 V differential around VCM
   * - clock
     - 2 MHz, 50% duty, 100 kS/s
   * - corners signed off
     - tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C)

Results
-------

ota and sccore are drawn (layout/signal_loop.py) and every transistor bench simulates them from
Magic's extraction with their parallel fingers merged; the bias, ladder, comparators and clock
generator are schematics. The kit's model gives a merged device less drain and gate capacitance
than its fingers as separate devices, and with the fingers kept apart the signal loop's
recirculating passes miss 0.5 LSB at ss_hot. The transistor figures come from the sign-off run of
commit 6cd6e49 on a clean clone. The op-amp's storage switches have changed since, so opamp_pm,
opamp_cm_pm and offset_after_storage come from ``signoff sim`` runs on this version. The model
figures come from ``signoff sim signoff/adc.toml model`` at each corner on commit 9690c64, with its
block simulations on the extracted cells of that version, whose op-amp had the narrower storage
switches; a sign-off run prints them for this version (run folders
build/signoff/adc/spec/model/CORNER). Each figure is the worst over the corners named.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Source
   * - dc_inputs: eight DC inputs after endpoint fit
     - 2 LSB
     - 0.77 LSB (0.69 at tt)
     - ff_cold
     - extracted
   * - opamp_pm: op-amp phase margin, both loops, both amplify configurations and the
       offset-storage loop
     - 55 deg
     - 62.7 deg (78.8 in the amplify configurations, at ff_cold)
     - ss_cold
     - extracted
   * - opamp_cm_pm: common-mode loop phase margin
     - 55 deg
     - 87.1 deg
     - ff_cold
     - extracted
   * - signal_loop_settling at 230 ns, recirculating passes with d = +-1 included
     - 0.5 LSB
     - 0.425 LSB
     - ss_hot
     - extracted
   * - reference_loop_settling at 230 ns
     - 0.5 LSB
     - 0.082 LSB
     - ss_hot
     - extracted
   * - comparator_offset, sigma of 50 samples
     - 5 mV
     - 2.67 mV
     - tt
     - schematic
   * - power at 1.2 V, 27 C
     - 1.0 mW
     - 0.55 mW
     - tt
     - extracted
   * - bias_startup
     - 10 us
     - 1.54 us
     - ss_cold
     - schematic
   * - model_dnl_yield: DNL within 0.7 LSB, no missing code, 1000 instances
     - 99%
     - 99.6% (99.9% at ss_cold)
     - ss_hot
     - model
   * - model_agreement: model against transistor codes, eight inputs
     - 1 LSB
     - 1 LSB (0 at ss_hot and ss_cold)
     - every corner
     - model and extracted
   * - model_inl (stretch)
     - 1 LSB
     - 0.73 LSB
     - ss_hot
     - model
   * - model_sndr (stretch), 1 kHz full scale, noise estimate
     - 58 dB
     - 55.8 dB (missed)
     - ss_hot
     - model
   * - conversion_cm: output common mode in whole conversions
     - 20 mV
     - 13.7 mV
     - ff_cold
     - extracted
   * - common_mode at the end of amplify phases
     - 20 mV
     - 14.3 mV
     - ff_cold
     - extracted
   * - vcmi at top-plate openings
     - 15 mV
     - 3.5 mV
     - ss_hot
     - extracted
   * - first_transfer
     - 2%
     - 0.68%
     - ss_hot
     - extracted
   * - first_ratio
     - 1%
     - 0.071%
     - ss_hot
     - extracted
   * - pass_step: DNL written at +R/4 by the first pass
     - 0.2 LSB
     - 0.315 LSB (missed)
     - ff_cold
     - extracted, this version
   * - pass_error
     - 0.5 LSB
     - 0.43 LSB
     - ss_cold
     - extracted
   * - switch_rc
     - 5 ns
     - 4.53 ns
     - ss_cold
     - schematic copies of the switches
   * - offset_after_storage, mean +- 3 sigma of 20 samples
     - 35 uV
     - 81 and -73 uV (missed)
     - tt, ss_cold
     - extracted
   * - carry_step
     - 0.2 LSB
     - 0.104 LSB
     - ss_hot
     - extracted
   * - first_inl
     - 0.5 LSB
     - 0.267 LSB
     - ss_hot
     - extracted
   * - sequencer_bench failures
     - 0
     - 0
     - logic
     - Icarus
   * - sequencer_reset, unknown outputs after reset
     - 0
     - 0
     - logic
     - Icarus, seq_reset
   * - sequencer_route, routing violations
     - 0
     - 0
     - logic
     - OpenROAD, seq_flow
   * - sequencer setup and hold slack, 5% derate
     - 0 ns
     - setup 13.94 and 14.56 ns, hold 0.423 and 0.160 ns (slow, fast)
     - logic
     - OpenROAD, seq_flow

The plain flip-around cyclic converter, simulated by the model with the same op-amp and capacitors,
reaches 0% at every corner at the slow corners, so the recirculated reference is what makes the codes
complete.

The model's figures at each corner come from ``signoff sim signoff/adc.toml model`` on this
version. The agreement compares its codes for adc_dc's eight inputs with the transistors' codes of
the sign-off run of 824bbac, whose circuits this version keeps. At tt adc_dc on this version
printed the same codes and agree_lsb = 1 itself (the model gives 869 for +0.3472 V where the
transistors give 868), and CI prints it at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - dnl_yield_pct (1000 instances)
     - 99.9
     - 99.6
     - 99.9
     - 100
   * - baseline_yield_pct
     - 0
     - 0
     - 0
     - 0
   * - inl_lsb (nominal)
     - 0.30
     - 0.73
     - 0.28
     - 0.26
   * - sndr_db
     - 57.0
     - 55.8
     - 55.9
     - 57.6
   * - agree_lsb
     - 1
     - 0
     - 0
     - 1
   * - op-amp gain at mid-swing (dB)
     - 53.2
     - 50.5
     - 54.3
     - 55.9
   * - offset after storage, sigma of 8 samples (uV)
     - 23.7
     - 39.4
     - 22.3
     - 35.0

The INL comes from the curvature of the op-amp's DC transfer, which recirculation cancels only
where the residue and P share it: with straight curves of the same mid-swing gain the model gives
0.21 LSB at ss_hot in place of 0.73 LSB. It is largest at ss_hot, where the gain falls from
50.5 dB at mid-swing to 44.1 dB at 0.5 V of output.

Power and area
--------------

The converter draws 0.55 mW at 1.2 V, 27 C and tt, averaged over a whole conversion after a full
scale step (adc_dc, extracted loops). The drawn cells cover 82,564 um2 for ota (282.0 by
292.8 um) and 94,660 um2 for sccore (279.2 by 339.0 um), two of each in the converter, 0.35 mm2
together. The comparators, bias, ladder and clock generator are not drawn. The sequencer takes
6,857 um2 of standard cells in the kit's stock flow (seq_flow).

Not yet met
-----------

The items below are open, each in signoff/pending with its attempts.

- pass_step, the DNL that the first pass writes at +R/4, reads 0.258, 0.189, 0.237 and 0.315 LSB at
  tt, ss_hot, ss_cold and ff_cold against 0.2 LSB (``signoff sim`` runs on this version,
  extracted). The input pair's gate-drain capacitance takes a charge that follows the output's
  change within a pass, and a signal pass starts from the last residue while a reference pass
  hardly moves. The model carries the same coupling (0.50 to 0.54 fF from its AC run) and puts the
  nominal DNL at codes 384 and 640 at -0.14 LSB at ss_cold, inside its yield.
- offset_after_storage reads 81 and -73 uV at tt and 45 and -40 uV at ss_cold (mean +- 3 sigma)
  against 35 uV. The model draws each op-amp's offset with the sigma of eight samples of the same
  deck (22 to 24 uV on commit 9690c64) and still reaches the yield above.
- At the ff, 1.08 V, 85 C crossing, FIRST's INL from the gain curve is 0.90 LSB against 0.5 LSB,
  and the loop bench at the ff, wcs crossing stops with 'timestep too small' (doc/corners.rst).
- The model's SNDR at a 1 kHz full-scale input is 55.8 to 57.6 dB against the 58 dB stretch goal.
  The noise of the amplify networks, estimated from .noise with every device of each network on,
  is 188 to 268 uV for FIRST and 243 to 348 uV for a reference pass, above the plan's 110 and
  220 uV. The plan's remedy, 0.75 pF units with 300 uA an op-amp, is not taken.

Plots
-----

Each plot is made by a script in doc/plots from a simulation or the model. They need matplotlib,
which the sign-off does not.

.. list-table::
   :header-rows: 1

   * - Plot
     - What it shows
     - Made by
   * - model_linearity.png
     - the model's DNL and INL at ss_cold, nominal and the worst of 200 mismatch instances
     - doc/plots/linearity.py on the model bench's parameters.json at ss_cold
   * - model_yield.png
     - the model's yield against op-amp gain, beside the plain flip-around cyclic converter
     - doc/plots/yield_gain.py on the same parameters
   * - loop_gain.png
     - the op-amp's loop gain in the signal loop's conversion pass at the four corners
     - doc/plots/loop_gain.py on ota_stb's circuit from the sign-off run of 824bbac (extracted op-amp)
   * - residues.png
     - the residues and the reference of one conversion of +0.3472 V at tt, code 868
     - doc/plots/residues.py on adc_dc's circuit from the sign-off run of 824bbac (extracted loops)
   * - signal_loop_layout.png
     - the drawn op-amp and capacitor core
     - ``make render`` (layout/render.py)

.. image:: residues.png
.. image:: model_linearity.png
.. image:: model_yield.png
.. image:: loop_gain.png
.. image:: signal_loop_layout.png
