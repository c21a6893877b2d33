# iricycle-adc: build the sequencer for the benches, convert at typical, and sign off.

SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
COSIM := build/rtl/sequencer_cosim.vvp

.PHONY: all rtl seq_tb seq_reset seq_flow test mismatch clean layout extracted render

# Eight DC inputs at the typical corner
all: rtl extracted
	$(SIGNOFF) sim signoff/adc.toml adc_dc --corner tt --out build/make -j 1

rtl: $(COSIM)

$(COSIM): rtl/sequencer.sv benches/sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Self-checking sequencer bench, run by signoff as a command bench
seq_tb: build/rtl/seq_tb.vvp
	vvp -n $<

build/rtl/seq_tb.vvp: rtl/sequencer.sv benches/seq_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Reset test of the sequencer, run by signoff as a command bench
seq_reset: build/rtl/seq_reset.vvp
	vvp -n $<

build/rtl/seq_reset.vvp: rtl/sequencer.sv benches/seq_reset.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# The sequencer through the kit's stock OpenROAD flow, routed, with slack at the slow and fast corners
seq_flow:
	python3 flow/seq_flow.py

# Signal-loop layout from the kit's PCells, and its picture
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3
export KLAYOUT_PATH

layout:
	$(PYTHON_EXE) layout/signal_loop.py

# Magic's extraction of the drawn cells, with their parallel fingers merged for simulation
extracted: layout
	$(SIGNOFF) extract signoff/signal_loop.toml ota sccore
	for cell in ota sccore; do python3 layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; done

render: layout
	klayout -zz -r layout/render.py

# Own tests, then both configurations side by side
# The drawn signal loop's configuration is short, so it takes two cores beside the converter's.
test: rtl extracted
	python3 -m pytest -q tests
	mkdir -p build
	$(SIGNOFF) run signoff/signal_loop.toml -j 2 > build/signal_loop.log 2>&1 & loop=$$!; \
	$(SIGNOFF) run signoff/adc.toml -j $(JOBS); adc=$$?; \
	wait $$loop; drawn=$$?; cat build/signal_loop.log; \
	test $$adc -eq 0 && test $$drawn -eq 0

# adc_dc at ss_cold over five fixed-seed mismatch samples, outside CI
# signoff hands each sample's statistical models and seed to the command in $SIGNOFF_HEADER. Rows
# that miss their limit do not stop the table; a sample with no figure fails the target.
mismatch: rtl extracted
	-$(SIGNOFF) sim signoff/adc.toml adc_dc --corner ss_cold --samples 5 --out build/mismatch -j $(JOBS)
	python3 benches/adc_dc.py --table build/mismatch/spec/adc_dc > build/mismatch/max_err_lsb.md; \
	status=$$?; cat build/mismatch/max_err_lsb.md; exit $$status

clean:
	rm -rf build
