One conversion on transistors
=============================

This is a reading of one conversion of the first build of the whole converter at tt (1.2 V,
27 C, schematic), before the CMFB, the clock generator's enables, VCMI and the switches were
changed, from that build's eight-conversion adc_dc deck run for its first conversion only, with its first input set to
+0.3472 V differential (x = 0.694 of full scale). The residues are read 0.5 ns before the edge
that ends each half period, where the sampling set opens.

.. list-table::
   :header-rows: 1

   * - Half period
     - Phase
     - Signal residue (mV)
     - Reference P (mV)
     - Decision
   * - 20
     - FIRST
     - +345.7
     - (waits)
     - d1 = +1
   * - 21
     - CONV
     - +195.1
     - +247.9
     - d2 = +1
   * - 22
     - CONV
     - -101.8
     - +246.5
     - d3 = 0
   * - 23
     - CONV
     - -202.3
     - +244.7
     - d4 = -1
   * - 24
     - CONV
     - +81.2
     - +243.3
     - d5 = 0
   * - 25
     - CONV
     - +161.2
     - +241.5
     - d6 = +1
   * - 26
     - CONV
     - -156.3
     - +240.2
     - d7 = -1
   * - 27
     - CONV
     - +162.1
     - +238.4
     - d8 = +1
   * - 28
     - CONV
     - -148.4
     - +237.1
     - d9 = -1
   * - 29
     - CONV, ZERO
     - +171.7
     - +235.3
     - b10 = 1

FIRST copies the input to 345.7 mV, 0.4% low, which is the flip-around transfer's gain error and
is the same as that of the reference loop's first transfer, 247.9 mV against 250 mV. Every later
residue follows r' = 2r - 2dP with the P of the same half period to within a few mV, and all of
them stay inside +-R/2 (+-250 mV), as the redundancy intends. The reference loop makes P = R/2 in
the half period after FIRST and then carries it pass after pass. It falls by about 0.6% a pass,
from 247.9 to 235.3 mV over nine passes, which is the loop gain error that the signal loop shares,
so the weights stay binary. The sequencer gave code 869, two codes above the ideal 867; the
offset and gain that this holds are what the endpoint fit of adc_dc removes. The output common
mode of the signal op-amp stayed between 603 and 609 mV (VCM = 600 mV), and the supply current
averaged 0.39 mA over the conversion.
