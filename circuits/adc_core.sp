* adc_core: signal loop, reference loop, comparators, ladder, bias and clock generator
.subckt adc_core VDD VSS VINP VINN VREFP VREFN VCM CLK TRACK AZ FIRST CONV ZERO DH DL

* Bias and thresholds
xbias VDD VSS ibsig ibref ibhigh iblow vcmi bias
xladder VDD VSS VREFP VREFN ZERO thp thn ladder

* Phases
xclock CLK TRACK FIRST CONV ZERO ck1 ck2 hc hce hf hfe lc lce ln lne lf lfe trk trke ctrk cpre clat VDD VSS clkgen

* Signal loop
* The p-side capacitors meet on the op-amp's inverting input, so Cf closes negative feedback
* from OUTP. Set A amplifies in high halves and takes FIRST, set B in low halves.
xsigamp VDD VSS ssumn ssump soutp soutn VCM ibsig AZ ck1 ck2 ota
xsigcore ssump ssumn soutp soutn VINP VINN VINP VINN soutp soutn routp routn soutp soutn VCM VCM VCM vcmi
+ hc hce hf hfe lc lce trk trke DH DL VDD VSS sccore

* Reference loop
* Same cells, one half period behind: set A takes the first transfer in the low half after FIRST
* (Cb to VCM, Ca with Cf as feedback), then both sets recirculate P with d held at zero.
xrefamp VDD VSS rsumn rsump routp routn VCM ibref AZ ck1 ck2 ota
xrefcore rsump rsumn routp routn VREFP VREFN VCM VCM VCM VCM VCM VCM VCM VCM routp routn VCM vcmi
+ ln lne lf lfe hc hce trk trke VSS VSS VDD VSS sccore

* Comparators
* DL takes the residue crossed, so both compare against the same +R/4 taps.
xhigh VDD VSS soutp soutn thp thn vcmi ibhigh ctrk cpre clat DH comparator
xlow VDD VSS soutn soutp thp thn vcmi iblow ctrk cpre clat DL comparator

* Wire loads between the cells
* The wiring inside ota and sccore comes with their extracted layouts. These estimates stand for
* the wires between the cells: 10 fF on each summing node from the op-amp to its capacitor array,
* 40 fF on each residue, which runs to both comparators, and 80 fF on each reference output, which
* runs to the other loop.
xw1 ssump VSS cparasitic c=10f
xw2 ssumn VSS cparasitic c=10f
xw3 rsump VSS cparasitic c=10f
xw4 rsumn VSS cparasitic c=10f
xw5 soutp VSS cparasitic c=40f
xw6 soutn VSS cparasitic c=40f
xw7 routp VSS cparasitic c=80f
xw8 routn VSS cparasitic c=80f
.ends adc_core
