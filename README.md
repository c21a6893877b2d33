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
| ota | circuits/ota.sp | folded-cascode fully differential op-amp, PMOS input at VCMI, switched-capacitor CMFB on small devices of its own with a reference diode, offset storage through an auxiliary pair, its switches opened about 50 ns after AZ falls; drawn |
| sccore | circuits/sccore.sp | capacitor sets A and B (Ca, Cb and Cf of 0.5 pF a side, each two 0.25 pF cap_cmim half units on one centroid), 9u/18u bottom-plate switches, Cf reset, track and flip switches, summing-node reset, local drivers; drawn |
| comparator | circuits/comparator.sp | 100 fF input capacitors reset onto the threshold, PMOS preamplifier, latch, output latch |
| bias | circuits/bias.sp | beta multiplier with start-up, op-amp and comparator currents, VCMI through a shunt buffer with a 20 uA source |
| ladder | circuits/ladder.sp | rppd ladder for the +-R/4 thresholds, shorted for the last decision |
| clkgen | circuits/clkgen.sp | non-overlapping phases with early versions on a 9 ns tap of their own, gated by the modes, phase enables cleared outside the conversion window, and comparator strobes |
| adc_core | circuits/adc_core.sp | both loops, both comparators, ladder, bias and clock generator |
| sequencer | rtl/sequencer.sv | conversion timing, decisions captured on both edges, code assembly |
| layout | layout/signal_loop.py | draws ota and sccore from the kit's PCells into build/gds (`make layout`) |
| extraction | layout/merge_fingers.py | merges the parallel fingers of Magic's extraction into multi-finger devices for simulation (`make extracted`) |
| model | model/converter.py, model/analysis.py | the model of errors and noise: both loops by charge conservation with each op-amp's DC curve, coupling, offsets, mismatch and noise (doc/model.rst) |
| block simulations | model/blocks.py, benches/model_*.sp | the model's parameters at a corner from the extracted cells, the bias cell and the ladder |
| sequencer flow | flow/ | the sequencer through the kit's stock OpenROAD flow at the slow and fast corners (`make seq_flow`) |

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
from the sign-off run of commit 6cd6e49 on a clean clone (`.ci/run` with an empty HOME), which took
74 minutes on 8 cores. adc.toml ended SIGNOFF OPEN, with only listed items failing, and
signal_loop.toml ended SIGNOFF PASS. The comparator_offset row runs at tt only. Since that run the
op-amp's storage switches have become wider and open later, and the loops' amplify phases start
on a tap of their own, 9 ns after the clock edge instead of 15 ns (doc/failures.rst). The rows
that these change, opamp_pm, opamp_cm_pm, offset_after_storage and loop_settle's rows, come from
`signoff sim` runs on this version, and the other rows come from the circuit as it was then.

| row | limit | tt | ss_hot | ss_cold | ff_cold | source | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| dc_inputs_tt | at most 2 LSB | 0.69 | | | | extracted | met |
| dc_inputs | at most 2 LSB | 0.69 | 0.61 | 0.37 | 0.77 | extracted | met |
| conversion_cm (project) | at most 20 mV | 5.9 | 0.66 | 7.4 | 13.7 | extracted | met |
| opamp_pm | at least 55 deg | 80.6 | 83.1 | 62.7 | 78.8 | extracted, this version | met |
| opamp_cm_pm | at least 55 deg | 88.4 | 89.7 | 91.7 | 87.1 | extracted, this version | met |
| signal_loop_settling | at most 0.5 LSB | 0.050 | 0.425 | 0.106 | 0.0019 | extracted, this version | met |
| reference_loop_settling | at most 0.5 LSB | 0.0094 | 0.082 | 0.022 | 0.0005 | extracted, this version | met |
| common_mode (project) | at most 20 mV | 6.0 | 2.0 | 7.1 | 14.2 | extracted, this version | met |
| vcmi (project) | at most 15 mV | 0.79 | 3.4 | 0.44 | 0.29 | extracted, this version | met |
| first_transfer (project) | at most 2% | 0.57 | 0.74 | 0.50 | 0.49 | extracted, this version | met |
| first_ratio (project) | at most 1% | 0.037 | 0.076 | 0.039 | 0.036 | extracted, this version | met |
| pass_step (project) | at most 0.2 LSB | 0.258 | 0.189 | 0.237 | 0.315 | extracted, this version | missed at three corners, pending |
| pass_error (project) | at most 0.5 LSB | 0.192 | 0.183 | 0.436 | 0.213 | extracted, this version | met |
| comparator_offset | sigma at most 5 mV | 2.67 (50 samples) | | | | schematic | met |
| power | at most 1.0 mW | 0.55 | | | | extracted | met |
| bias_startup | at most 10 us | 0.52 | 0.62 | 1.54 | 0.43 | schematic, 0.1 us ramp (0 for 100 us) | met |
| switch_rc (project) | at most 5 ns | 1.18 | 2.78 | 4.53 | 0.64 | copies of the switches | met |
| offset_after_storage (project) | 3 sigma at most 35 uV | 81 (-73) | | 45 (-40) | | extracted, this version, 20 samples, mean plus (minus) 3 sigma | pending |
| carry_step (project) | at most 0.2 LSB | | 0.104 | 0.065 | | extracted | met |
| first_inl (project) | at most 0.5 LSB | 0.032 | 0.267 | 0.038 | 0.024 | extracted | met at the four corners, missed at the ff, 1.08 V, 85 C crossing (0.90 on 3645358, doc/corners.rst), listed |
| sequencer_bench | 0 failures | 0 | | | | Icarus | met |
| sequencer_reset | 0 unknown outputs | 0 | | | | Icarus | met |
| sequencer_route | 0 violations | 0 | | | | OpenROAD | met |
| sequencer setup slack, slow and fast, 5% derate | at least 0 ns | 13.94 and 14.56 | | | | OpenROAD | met |
| sequencer hold slack, slow and fast, 5% derate | at least 0 ns | 0.423 and 0.160 | | | | OpenROAD | met |
| model_dnl_yield | at least 99% | 99.9 | 99.6 | 99.9 | 100 | model | met (locked at ss_hot and ss_cold) |
| model_agreement | at most 1 LSB | 1 | 0 | 0 | 1 | model against extracted | met |
| model_inl (stretch) | at most 1 LSB | 0.30 | 0.73 | 0.28 | 0.26 | model | met |
| model_sndr (stretch) | at least 58 dB | 57.0 | 55.8 | 55.9 | 57.6 | model, noise estimated from .noise | missed, listed |

The model rows and the sequencer rows are not from that run. The model figures come from `signoff
sim signoff/adc.toml model` at each corner on commit 9690c64, before the storage switches changed
(block simulations on the extracted ota and sccore), and model_agreement compares the model's codes
for adc_dc's eight inputs with the transistor codes of the clean-clone sign-off run of 824bbac,
which keeps the same circuits; in CI adc_dc prints agree_lsb itself. The sequencer figures come from
`signoff sim` of seq_reset and seq_flow on this version. doc/datasheet.rst gathers every row for a
designer who integrates the block, and doc/model.rst describes the model.

opamp_pm is the worse of two runs of ota_stb. benches/ota_stb.sp closes each op-amp in the signal
and reference loops' amplify networks, conversion pass and first transfer, and reads 80.6, 83.7,
90.6 and 78.8 deg at tt, ss_hot, ss_cold and ff_cold. benches/ota_storage.sp holds both loops in
TRACK with AZ closed and CK1 or CK2 on, with their own bias cell, sccore cells, comparators, ladder
and clock generator, and reads each op-amp's offset-storage loop from current injections on either
side of the storage switch: 84.3, 83.1, 62.7 and 83.8 deg, the reference op-amp with CK1 on being
the worst at ss_cold (`signoff sim signoff/adc.toml ota_stb` on this version, extracted).

In signal_loop.toml the drawn loop alone reads opamp_pm 80.3, 82.8, 62.0 and 78.5 deg at the four
corners, the storage loop setting it at ss_cold (`signoff sim signoff/signal_loop.toml ota_stb` on
this version). In the sign-off run of 6cd6e49, before loop_settle read recirculating passes and
before the phases' own tap, it read ota_common_mode 5.6, 0.73, 8.1 and 13.1 mV at the four
corners, and at ss_cold signal settling 0.0089 LSB, common mode 6.95 mV, first transfer 0.47% and
first ratio 0.034%.

Extracted means ota and sccore drawn and extracted, with the other cells as schematics. A merged
device takes one draw of width and length for all its fingers, as the schematic's multi-finger
devices do, while its threshold and mobility terms scale with the total area either way. Each
loop_settle figure comes from one run a corner, from rest with the 3 us reset.

loop_settle runs two decks. benches/loop_settle.sp stretches the first pass after FIRST, where the
reference loop makes its first transfer, and benches/pass_settle.sp runs every half period from
FIRST on for 500 ns and reads recirculating passes with d = +1 and d = -1 at the largest step that
the thresholds allow. The settling rows take the worse of the two, which is the recirculating pass
at every corner but ff_cold. The passes deck's figures at ss_hot and ss_cold come from runs with
its step held to 0.5 ns, and those at tt and ff_cold from runs with 0.4 ns, as the deck now is.
A run that stops with 'timestep too small' is run once more with a step four fifths as long.

adc_dc converts the eight DC inputs (differential volts) as four pairs from rest, the lowest then
the highest, and so on across the range. In the sign-off run the codes at tt were these, and at
the other corners no code moved by more than one.

| input (V) | -0.492 | -0.3461 | -0.2087 | -0.0702 | +0.0693 | +0.2081 | +0.3472 | +0.492 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| code | 6 | 156 | 297 | 439 | 583 | 726 | 868 | 1017 |

The four second conversions alone fit within 0.32 to 0.66 LSB and the four first ones within 0.33
to 0.66 LSB across the corners, so the second conversions show no larger error than the first.
`make mismatch` converts the same pairs at ss_cold for the nominal circuit and five fixed-seed
samples: every sample meets dc_inputs (0.37 to 0.87 LSB) and conversion_cm (5.1 to
16.5 mV), and only codes 7 and 8 move, by one code (doc/corners.rst, run outside CI on commit
3645358, whose circuits this version keeps).

pass_step, the DNL that the first pass writes at +R/4, misses 0.2 LSB at tt, ss_cold and ff_cold.
The input pair's gate-drain capacitance couples into each summing node a charge that follows the
output's change within a pass. A signal pass starts from the last residue while a reference pass
hardly moves, so the two loops lose different fractions there, and recirculation cannot cancel
that difference (doc/failures.rst). The step was 0.898 LSB at tt before the capacitor array became
common-centroid.

In the sign-off run of commit c52de74 the extracted converter missed dc_inputs by a step at the
major carry, 3.21 to 5.79 LSB. Set B's top switches closed while the summing-node reset still held
the summing nodes, which took differential charge from the floating top plates of the drawn array.
Both sets now close their top switches one gate after the reset lets go (doc/failures.rst).

The sign-off simulates Magic's extraction of ota and sccore with each device's parallel fingers
merged into one multi-finger instance (layout/merge_fingers.py, `make extracted`). signoff checks
the merged netlist against the schematic and against Magic's capacitance. Every device's total
width, junction areas and perimeters and every wiring capacitor are the same, but the kit's model
gives a device of ng fingers less drain and gate capacitance than the same fingers as separate
devices. The settling figures hold for the merged form. With the fingers kept apart the signal
loop's recirculating passes at ss_hot miss 0.5 LSB. A whole-converter conversion on the merged
netlist runs in about half the time.

The drawn cells cover 82,564 um2 (ota, 282.0 by 292.8 um) and 94,660 um2 (sccore, 279.2 by
339.0 um), both clean in the kit's DRC deck and matched by LVS. Each cell is drawn as a mirror
image about its axis, so every p net and its n twin see the same wiring, and the high-impedance
nets run between VSS shields. In sccore each side of each set holds its six half units in a 2 by 3
block, each capacitor's two halves point-symmetric about the block's centre, so Ca, Cb and Cf share
one centroid, with a dummy ring and 3.7 um gaps. The array and its top-plate and summing-node
wiring are drawn net by net, which leaves 24.3 fF of wiring on every top plate of both sets and
5.6 fF on each summing node (Magic's extraction). In ota the storage pair and the CMFB sinks stand
a b b a. doc/signal_loop_layout.png shows both cells.

Five faults are planted. tests/faults/sequencer_sign.patch, a dropped sign in the code assembly, is
caught by the sequencer bench. tests/faults/quad_cross_drain.patch, a crossed drain in the op-amp's
input quad, is caught by LVS. tests/faults/cmfb_reference.patch charges the CMFB refresh capacitors
from the folding sinks' gate. It is drawn into the layout and moves the drawn op-amp's output common
mode to 74 mV at ss_cold on ota_cm, the op-amp alone from power-up with its CMFB clocks, which the
ota_common_mode row of signoff/signal_loop.toml catches. tests/faults/storage_switch.patch draws the
storage switches' NMOS halves as one 1u finger in place of two 5u fingers, as before the
offset-storage loop was measured, and the opamp_pm row of signoff/signal_loop.toml must catch its
low margin at ss_cold. tests/faults/reference_mirror.patch draws the mirror that feeds the reference
loop's op-amp with twice its ratio. That op-amp's gain at mid-swing falls from 54.3 to 52.3 dB at
ss_cold, the two loops lose different fractions on each pass, and the model's yield at ss_cold falls
from 99.9% to 97.5% (model bench runs on commit 9690c64, with the fault applied by hand to a copy),
which model_dnl_yield catches. Everything not yet met or built is listed in signoff/pending, which
CI prints. doc/design_review.rst holds the review table, doc/corners.rst the crossings, and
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
| `make seq_reset` | the sequencer's reset test in Icarus, reset released at ten phases of the clock |
| `make seq_flow` | the sequencer through the kit's stock OpenROAD flow, printing routing violations and slack |

Every whole-converter and loop bench starts from rest, with the supply ramping from zero, and holds
the sequencer's reset for 3 us, the start-up time (the bias is up 1.54 us after a 0.1 us ramp at
ss_cold, and the CMFB halves what is left of its error every period after that). No bench puts an
.ic or nodeset on a node inside the IP.

CI is `.ci/run`. It installs pytest and numpy, prints signoff/pending and calls `make test`. Its time on a
clean clone is given under Results.
