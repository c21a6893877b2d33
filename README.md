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
| sccore | circuits/sccore.sp | capacitor sets A and B (Ca, Cb and Cf of 0.5 pF a side, each two 0.25 pF cap_cmim half units on one centroid), 9u/18u bottom-plate switches, Cf reset, track and flip switches, summing-node reset, local drivers; drawn |
| comparator | circuits/comparator.sp | 100 fF input capacitors reset onto the threshold, PMOS preamplifier, latch, output latch |
| bias | circuits/bias.sp | beta multiplier with start-up, op-amp and comparator currents, VCMI through a shunt buffer with a 20 uA source |
| ladder | circuits/ladder.sp | rppd ladder for the +-R/4 thresholds, shorted for the last decision |
| clkgen | circuits/clkgen.sp | non-overlapping phases with early versions, gated by the modes, phase enables cleared outside the conversion window, and comparator strobes |
| adc_core | circuits/adc_core.sp | both loops, both comparators, ladder, bias and clock generator |
| sequencer | rtl/sequencer.sv | conversion timing, decisions captured on both edges, code assembly |
| layout | layout/signal_loop.py | draws ota and sccore from the kit's PCells into build/gds (`make layout`) |
| extraction | layout/merge_fingers.py | merges the parallel fingers of Magic's extraction into multi-finger devices for simulation (`make extracted`) |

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

The whole converter is signed off in signoff/adc.toml with ota and sccore drawn and simulated
extracted in every bench, and the other cells as schematics. The drawn cells are also judged on
their own in signoff/signal_loop.toml, on Magic's extraction as it comes. Every figure below comes
from the sign-off run of commit f7f7026 on a clean clone (`.ci/run`), which took 85 minutes
on 8 cores. adc.toml ended SIGNOFF OPEN, with only listed items failing, and signal_loop.toml
ended SIGNOFF PASS. That run predates the common-centroid array, the loop bench's twin and
comparators, adc_dc's pairs and the block benches on the bias cell, so it describes the previous
version of the drawn cells. The comparator_offset row runs at tt only.

| row | limit | tt | ss_hot | ss_cold | ff_cold | source | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| dc_inputs_tt | at most 2 LSB | 0.77 | | | | extracted | met |
| dc_inputs | at most 2 LSB | 0.77 | 1.48 | 0.77 | 1.05 | extracted | met |
| opamp_pm | at least 55 deg | 85.3 | 85.9 | 87.5 | 84.7 | extracted | met |
| opamp_cm_pm | at least 55 deg | 79.1 | 79.5 | 77.2 | 78.4 | extracted | met |
| signal_loop_settling | at most 0.5 LSB | 0.0051 | 0.135 | 0.015 | 0.0006 | extracted | met |
| reference_loop_settling | at most 0.5 LSB | 0.0001 | 0.011 | 0.0011 | 0.0004 | extracted | met |
| common_mode (project) | at most 20 mV | 5.7 | 2.1 | 6.5 | 14.0 | extracted | met |
| vcmi (project) | at most 15 mV | 0.45 | 3.6 | 1.03 | 0.15 | extracted | met |
| first_transfer (project) | at most 2% | 0.60 | 0.77 | 0.52 | 0.50 | extracted | met |
| first_ratio (project) | at most 1% | 0.034 | 0.041 | 0.015 | 0.036 | extracted | met |
| comparator_offset | sigma at most 5 mV | 2.76 (50 samples) | | | | schematic | met |
| power | at most 1.0 mW | 0.55 | | | | extracted | met |
| bias_startup | at most 10 us | 0.52 | 0.62 | 1.54 | 0.43 | schematic, 0.1 us ramp (0 for 100 us) | met |
| switch_rc (project) | at most 5 ns | 1.18 | 2.78 | 4.53 | 0.64 | copies of the switches | met |
| offset_after_storage (project) | 3 sigma at most 35 uV | 81 (-92) | | 66 (-68) | | extracted, 20 samples, mean plus (minus) 3 sigma | pending |
| carry_step (project) | at most 0.2 LSB | | 0.097 | 0.062 | | extracted | met |
| first_inl (project) | at most 0.5 LSB | 0.032 | 0.340 | 0.045 | 0.054 | extracted | met at the four corners, missed at the ff, 1.08 V, 85 C crossing (0.90, listed) |
| sequencer_bench | 0 failures | 0 | | | | Icarus | met |
| model rows, sequencer_reset, sequencer_route, slack rows | | not built | | | | | pending |

Extracted means ota and sccore drawn and extracted, with the other cells as schematics. The op-amp
offset after storage was 124 and 93 uV in the run of c52de74 on Magic's unmerged netlist. A merged
device takes one draw of width and length for all its fingers, as the schematic's multi-finger
devices do, while its threshold and mobility terms scale with the total area either way. Each
loop_settle figure comes from one run a corner, from rest with the 3 us reset. In
signal_loop.toml the drawn loop alone reads the same figures at ss_cold.

The rows that this version adds were run outside CI on commit de43d00, one run a corner, with
ota and sccore extracted (loop_settle from rest, and single adc_dc pairs for conversion_cm):

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
| --- | --- | --- | --- | --- | --- | --- |
| pass_step (project) | at most 0.2 LSB | 0.254 | 0.144 | 0.257 | 0.311 | pending |
| pass_error (project) | at most 0.5 LSB | 0.185 | 0.149 | 0.418 | 0.248 | met |
| common_mode (project) | at most 20 mV | 6.0 | 2.3 | 7.0 | 14.3 | met |
| conversion_cm (project) | at most 20 mV | 5.6 | | | 13.3 | one pair each, on the previous array |
| first_inl at ff, 1.08 V, 85 C | at most 0.5 LSB | | | | | 0.919 with the bias cell, pending |

pass_step was 0.898 LSB at tt before the array became common-centroid (doc/failures.rst). The
sign-off run of this version gives every row at every corner.

In the sign-off run of f7f7026, adc_dc at tt converted the eight DC inputs (differential volts)
to these codes, and the lowest then the highest input back to back within one code of them
(repeat_err_lsb 0 at every corner). adc_dc now converts the inputs as four pairs from rest and
prints second_err_lsb for the four second conversions in place of repeat_err_lsb.

| input (V) | -0.492 | -0.3461 | -0.2087 | -0.0702 | +0.0693 | +0.2081 | +0.3472 | +0.492 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| code | 6 | 156 | 297 | 440 | 583 | 726 | 869 | 1017 |

In the sign-off run of commit c52de74 the extracted converter missed dc_inputs by a step at the
major carry, 3.21 to 5.79 LSB, against 0.77 to 1.48 LSB now. Set B's top switches closed while
the summing-node reset still held the summing nodes, which took differential charge from the
floating top plates of the drawn array. Both sets now close their top switches one gate after the reset lets go
(doc/failures.rst).

The sign-off simulates Magic's extraction of ota and sccore with each device's parallel fingers
merged into one multi-finger instance (layout/merge_fingers.py, `make extracted`). signoff checks
the merged netlist against the schematic and against Magic's capacitance. The devices and every
wiring capacitor are the same, and a whole-converter conversion runs in about half the time.

The drawn cells cover 77,412 um2 (ota, 276.0 by 280.5 um) and 94,660 um2 (sccore, 279.2 by
339.0 um), both clean in the kit's DRC deck and matched by LVS. Each cell is drawn as a mirror
image about its axis, so every p net and its n twin see the same wiring, and the high-impedance
nets run between VSS shields. In sccore each side of each set holds its six half units in a 2 by 3
block, each capacitor's two halves point-symmetric about the block's centre, so Ca, Cb and Cf share
one centroid, with a dummy ring and 3.7 um gaps. The array and its top-plate and summing-node
wiring are drawn net by net, which leaves 24.3 fF of wiring on every top plate of both sets and
5.6 fF on each summing node (Magic's extraction). In ota the storage pair and the CMFB sinks stand
a b b a. doc/signal_loop_layout.png shows both cells.

Three faults are planted. tests/faults/sequencer_sign.patch, a dropped sign in the code assembly,
is caught by the sequencer bench. tests/faults/quad_cross_drain.patch, a crossed drain in the
op-amp's input quad, is caught by LVS. tests/faults/cmfb_reference.patch charges the CMFB refresh
capacitors from the folding sinks' gate. It is drawn into the layout and moves the drawn op-amp's
output common mode to 74 mV at ss_cold on ota_cm, the op-amp alone from power-up with its CMFB
clocks, which the ota_common_mode row of signoff/signal_loop.toml catches.
Everything not yet met or built is listed in signoff/pending, which CI prints.
doc/design_review.rst holds the review table, doc/corners.rst the crossings, and
doc/failures.rst the design failures met so far.

## Use

The project needs `signoff`, the sign-off command installed on these machines, with ngspice 45,
Icarus Verilog, KLayout with its Python module and the IHP SG13G2 kit under `$PDK_ROOT`. The last
line of `signoff run` is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`
means that everything that failed is on the list of open items in signoff/pending.

| command | what it does |
| --- | --- |
| `make` | builds the sequencer for d_cosim and converts the eight DC inputs at tt, printing the codes and the error |
| `make layout` | draws ota and sccore into build/gds from the kit's PCells |
| `make extracted` | draws the layout, extracts ota and sccore with `signoff extract` and merges their fingers into build/extracted |
| `make render` | draws the layout and renders doc/signal_loop_layout.png from it |
| `make test` | runs the project's own tests (pytest), then `signoff run` on signoff/adc.toml and signoff/signal_loop.toml side by side; CI runs this |
| `make mismatch` | adc_dc at ss_cold over five fixed-seed mismatch samples, outside CI |
| `make seq_tb` | the self-checking sequencer bench in Icarus |

Every whole-converter and loop bench starts from rest, with the supply ramping from zero, and holds
the sequencer's reset for 3 us, the start-up time (the bias is up 1.54 us after a 0.1 us ramp at
ss_cold, and the CMFB halves what is left of its error every period after that). No bench puts an
.ic or nodeset on a node inside the IP.

CI is `.ci/run`. It installs pytest, prints signoff/pending and calls `make test`.
