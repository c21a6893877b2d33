Model of errors and noise
=========================

The model in model/ converts inputs the way the two loops do, one charge balance per amplify
phase, with every error term taken from a block simulation at the same corner. It carries the
rows that transistors cannot reach in CI: the no-missing-code yield over 1000 mismatch
instances, INL over every code and SNDR with noise. The command bench ``model`` runs the block
simulations and the model at a corner, and adc_dc runs the same block simulations and sets the
model's codes beside the transistors' for its eight inputs.

One conversion
--------------

Each pass is solved on the top plates and summing node of the amplifying set. With F the feedback
capacitance, Q the charge that the sampling capacitors bring, T all capacitance on the node, c the
op-amp's output-to-input coupling and v_in(v) the op-amp's DC transfer curve read as the input
needed for an output v,

    (F + c) v + T v_in(v) = Q + c v_start + T v_os

where v_start is the op-amp's output before the pass and v_os its offset left after storage. The
curve makes the closed-loop factor alpha depend on the output, and the coupling makes a pass lose
c / (F + c) of its output change. The passes follow circuits/sccore.sp and circuits/adc_core.sp:

.. list-table::
   :header-rows: 1

   * - Phase
     - Loop and set
     - Charge balance, ideal result
   * - FIRST
     - signal, A
     - Ca and Cb have tracked the input and become the feedback, Cf (reset) stays on the node, r1 = x
   * - first transfer
     - reference, A
     - Cb has tracked VREF, Ca and Cf are the feedback, (Ca + Cf) P1 = Cb R
   * - pass k of nine
     - signal, B then A
     - Cf r' = (Ca + Cb)(r - d P_k), so r' = 2r - 2dP
   * - pass k of nine
     - reference, B then A
     - Cf P' = Cb P, so P' = P

The decisions d_k come from comparing r_k with the ladder's thresholds plus each comparator's
offset, the last decision b10 compares r10 with the shorted taps, and the code is
511 + sum(d_k 2^(9-k)) + b10, as rtl/sequencer.sv forms it. Note that FIRST feeds back through
Ca and Cb together, so its feedback factor is about 0.6.

The baseline is a plain flip-around cyclic converter with the same signal loop, op-amp and
capacitors, which subtracts R/2 from the bench in every pass instead of a recirculated P.

Terms and where they come from
------------------------------

.. list-table::
   :header-rows: 1

   * - Term
     - Source
   * - Ca, Cb, Cf of each set
     - the cap_cmim halves of the extracted sccore with the kit's area and edge capacitance, plus
       the extracted wiring across each capacitor
   * - top-plate and summing-node capacitance
     - extracted sccore, and the op-amp's input capacitance from an AC run (benches/model_ac.sp)
   * - coupling c
     - the same AC run, inputs held at VCMI and outputs driven
   * - op-amp DC transfer
     - benches/model_dc.sp (signal op-amp on IOTA1, at VCM and VCM +- 20 mV) and
       benches/model_dc_reference.sp (reference op-amp on IOTA2)
   * - offset left after storage
     - benches/offset_storage.sp, nominal for the mean and eight mismatch samples for sigma
   * - thresholds and reference
     - benches/model_ladder.sp: the taps, the shorted taps, and VREFP - VREFN with the ladder's
       current through the bench's 100 ohm
   * - unit-capacitor mismatch
     - the kit's cap_cmim statistics, 1% / sqrt(area in um2), 0.078% for a half unit, drawn for
       every half unit of each side, set and loop
   * - comparator offset
     - 5 mV sigma, the specification's limit, above comp_offset's 2.67 mV at tt
   * - noise
     - benches/model_noise.sp: .noise of FIRST's network, the signal pass and the reference pass
       with the sparse solver off, and kT/C of the input sampling

The noise terms are estimates. ngspice has no periodic noise analysis, so each network's output
noise is integrated in continuous time from 100 kHz to 10 GHz with every device of the network
on, and referred to its input by the network's gain. Flicker noise below 100 kHz is left out.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - dnl_yield_pct
     - share of 1000 instances (seed 20251) whose DNL stays within 0.7 LSB with no missing code
   * - baseline_yield_pct
     - the same for the plain flip-around converter on the same instances
   * - inl_lsb
     - endpoint-fit INL of the nominal instance
   * - sndr_db
     - nominal instance, 41 cycles in 4096 samples at 100 kS/s (1000.98 Hz), 0.99 of full scale,
       noise seed 7
   * - agree_lsb (adc_dc)
     - largest difference between the model's codes and the transistors' for the eight inputs

Transitions are found on a grid of four points per LSB and cut by bisection wherever the code
changes, so a code width is exact to about 1e-4 LSB.
