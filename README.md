# iricycle-adc

iricycle-adc is a 10-bit, 100 kS/s reference-recirculating cyclic ADC for the housekeeping channel
of a power-management chip on IHP SG13G2. It converts a 1.0 V peak-to-peak differential input
from a 1.2 V supply (1.08 to 1.32 V, -40 to 85 C) with a 2 MHz clock, 20 periods per conversion.

Two identical loops run in lock-step. The signal loop doubles its residue each half period and
subtracts the reference that the reference loop carries, and the reference loop passes that
reference through a copy of the same op-amp and capacitors. Both loops therefore lose the same
fraction to finite gain and parasitics on every pass, and the code weights stay binary without a
high-gain op-amp or trimmed capacitors. Each cycle makes a 1.5-bit decision against +-R/4, and a
last decision against zero completes the 1024 codes.

```
            +--------------------- signal loop --------------------+
 VINP,VINN -+-> sccore (sets A, B) <--> ota --> residue -+----------+---> comparators DH, DL
            |        ^ P, straight or crossed by d       |                 ^ +-R/4 or 0
            |        |                                   |                 | ladder (ZERO)
 VREFP,VREFN+-> sccore (sets A, B) <--> ota --> P -------+                 |
            +-------------------- reference loop ---------------------+    v
 CLK -----> clkgen: gated phases, early phases, comparator strobes        sequencer (SystemVerilog)
 bias: beta multiplier, op-amp and comparator currents, VCMI              TRACK AZ FIRST CONV ZERO, code
```

## Blocks

| block | file | what it is |
| --- | --- | --- |
| ota | circuits/ota.sp | folded-cascode fully differential op-amp, PMOS input at VCMI, switched-capacitor CMFB on small devices of its own with a reference diode, offset storage through an auxiliary pair; drawn |
| sccore | circuits/sccore.sp | capacitor sets A and B (three 0.5 pF cap_cmim units a side), 9u/18u bottom-plate switches, Cf reset, track and flip switches, summing-node reset, local drivers; drawn |
| comparator | circuits/comparator.sp | 100 fF input capacitors reset onto the threshold, PMOS preamplifier, latch, output latch |
| bias | circuits/bias.sp | beta multiplier with start-up, op-amp and comparator currents, VCMI through a shunt buffer with a 20 uA source |
| ladder | circuits/ladder.sp | rppd ladder for the +-R/4 thresholds, shorted for the last decision |
| clkgen | circuits/clkgen.sp | non-overlapping phases with early versions, gated by the modes, phase enables cleared outside the conversion window, and comparator strobes |
| adc_core | circuits/adc_core.sp | both loops, both comparators, ladder, bias and clock generator |
| sequencer | rtl/sequencer.sv | conversion timing, decisions captured on both edges, code assembly |
| layout | layout/signal_loop.py | draws ota and sccore from the kit's PCells into build/gds (`make layout`) |

## Ports of adc_core

| port | direction | meaning |
| --- | --- | --- |
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINP, VINN | in | input, VCM +- 0.25 V a side at full scale |
| VREFP, VREFN | in | reference, VCM +- 0.25 V, R = 0.5 V differential |
| VCM | in | common mode, VDD/2 |
| CLK | in | 2 MHz, 50% duty |
| TRACK, AZ, FIRST, CONV, ZERO | in | modes from the sequencer |
| DH, DL | out | residue above +R/4, below -R/4 (above and below zero for the last decision) |

## Results

Figures are from the schematic (no block is drawn yet). Unless marked otherwise they come from
the sign-off run of this version's configuration on a clean clone (`signoff run
signoff/adc.toml`, CI's command). That run read the adc_dc codes at the strobe's edge, which gave
some readings between two codes (doc/failures.rst); the adc_dc figures below were recomputed from
its whole codes and a rerun of the first conversion at tt, ss_cold and ff_cold with the corrected
readout, which the next sign-off run repeats.

| row | limit | figure | where | status |
| --- | --- | --- | --- | --- |
| dc_inputs_tt | at most 2 LSB | 0.90 LSB | tt | met (recomputed, see above) |
| dc_inputs | at most 2 LSB | 0.65 to 0.90 LSB at tt, ss_hot, ff_cold; 4.2 LSB at ss_cold | all corners | pending |
| opamp_pm | at least 55 deg | 85.6 to 87.5 deg | all corners | met |
| opamp_cm_pm | at least 55 deg | 81.1 to 87.3 deg | all corners | met |
| signal_loop_settling | at most 0.5 LSB | 0.094 LSB | worst at ss_hot | met |
| reference_loop_settling | at most 0.5 LSB | 0.42 LSB | worst at ss_cold | met |
| comparator_offset | sigma at most 5 mV | 2.72 mV over 50 samples | tt | met |
| power (project) | at most 1.0 mW | 0.47 mW | tt | met |
| bias_startup (project) | at most 10 us | 1.44 us | worst at ss_cold, 0.1 us ramp | met |
| sequencer_bench | 0 failures | 0 of 1548 checks | Icarus | met |
| model_dnl_yield, model_inl | 99%, 1 LSB | not built | ss_hot, ss_cold | pending |
| sequencer_reset, sequencer_route, slack rows | 0, 0 ns | not built | flow | pending |

The eight DC inputs of adc_dc at tt (differential volts) and their codes:

| input (V) | -0.492 | -0.3461 | -0.2087 | -0.0702 | +0.0693 | +0.2081 | +0.3472 | +0.492 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| code | 6 | 155 | 297 | 439 | 583 | 726 | 869 | 1017 |

A planted fault (tests/faults/sequencer_sign.patch, a dropped sign in the code assembly) is caught
by the sequencer bench. Everything not yet met or built is listed in signoff/pending, which CI
prints. doc/conversion.rst reads the residues of one conversion, doc/design_review.rst holds the
review table, and doc/failures.rst the design failures met so far.

## Use

The project needs `signoff`, the sign-off command installed on these machines, with ngspice 45,
Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is the
verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed
is on the list of open items in signoff/pending.

| command | what it does |
| --- | --- |
| `make` | builds the sequencer for d_cosim and converts the eight DC inputs at tt, printing the codes and the error |
| `make test` | runs `signoff run signoff/adc.toml`, every bench at every corner; CI runs this |
| `make seq_tb` | the self-checking sequencer bench in Icarus |

CI is `.ci/run`. It prints signoff/pending and then calls `make test`.
