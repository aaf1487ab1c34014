# ============================================================================
# Makefile              Build, tests and sign-off of the receiver
# ============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(wildcard signoff/*.toml)
RUNS     := $(filter-out %.limits.toml,$(CONFIGS))
export PDK_ROOT ?= /opt/pdk
MAGIC    ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

.PHONY: all rtl stimulus gmid layout extract model pictures plots flow test logic-sim signoff check cn-sweep offset-worst ramp-settle crossed input-range clean

all: rtl stimulus gmid layout extract model

rtl: build/rtl/offset_cal.vvp

# The clock gate is simulated from the kit's own functional model
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELL_FLAGS  := -DFUNCTIONAL -DUNIT_DELAY=\#1 -l $(CELL_MODELS)/primitives.v -l $(CELL_MODELS)/sky130_fd_sc_hd.v

build/rtl/offset_cal.vvp: rtl/offset_cal.sv rtl/offset_cal_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall $(CELL_FLAGS) -o $@ -s offset_cal_cosim $^

stimulus: build/stim/eye_prbs7.spice build/stim/wake_prbs7.spice build/stim/bright_prbs7.spice

# Data start after the search: 16 lead-in bits from 330 ns, pattern from 362 ns
build/stim/eye_prbs7.spice: tools/prbs.py
	$(PYTHON) tools/prbs.py --order 7 --bits 127 --lead 16 --start 330e-9 \
	    --steady 7e-6 --params i_average i_swing --name Ipd --nodes vpd pd --out $@

# Light held from the operating point through power-down and the search, then
# two PRBS7 periods from 692 ns, the second with ripple on VDD
build/stim/wake_prbs7.spice: tools/prbs.py
	$(PYTHON) tools/prbs.py --order 7 --bits 254 --lead 16 --start 660e-9 \
	    --steady 7e-6 --ramp 0 --name Ipd --nodes cathode pda --out $@

# 15 uA held from the operating point through the search, then PRBS7 at 10
# and 20 uA, 16 lead-in bits from 310 ns, pattern from 342 ns
build/stim/bright_prbs7.spice: tools/prbs.py
	$(PYTHON) tools/prbs.py --order 7 --bits 127 --lead 16 --start 310e-9 \
	    --steady 15e-6 --low 10e-6 --high 20e-6 --ramp 0 --name Ipd --nodes vpd pd --out $@

gmid: build/gmid/delay.csv

build/gmid/delay.csv: tools/gmid.py tools/kit.py signoff/receiver.limits.toml
	$(PYTHON) tools/gmid.py --out build/gmid

layout: build/gds/ch_stage.gds build/gds/limiting_amp.gds

build/gds/%.gds: layout/limiting_amp.tcl
	mkdir -p $(dir $@)
	LAYOUT_CELL=$* $(MAGIC) $< </dev/null >build/gds/$*.log 2>&1
	test -s $@

# The chain simulates the LA with its NB mirror fingers merged into m copies,
# because 576 single fingers made the receiver's transients four times slower.
extract: build/extracted/limiting_amp_merged.spice

build/extracted/limiting_amp_merged.spice: build/gds/limiting_amp.gds tools/merge_fingers.py
	$(SIGNOFF) extract signoff/limiting_amp.toml limiting_amp
	$(PYTHON) tools/merge_fingers.py build/extracted/limiting_amp.spice $@ --gate NB

model: $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

build/model/%.osdi: model/%.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

pictures: layout
	$(KLAYOUT_PYTHON) layout/pictures.py build/gds/ch_stage.gds layout/ch_stage.png
	$(KLAYOUT_PYTHON) layout/pictures.py build/gds/limiting_amp.gds layout/limiting_amp.png

# Datasheet curves, from the last `make signoff`
plots:
	$(PYTHON) tools/datasheet_plots.py --run build/signoff/receiver/spec --out doc/plots

flow:
	flow/run.sh build/flow

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

logic-sim:
	$(PYTHON) tools/logic_sim.py build/logic_sim

signoff: all
	@status=0; for config in $(RUNS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

# ----------------------------------------------------------------------------
# Recorded sweeps
# ----------------------------------------------------------------------------

cn-sweep: all
	$(PYTHON) scripts/cn_sweep.py

# Eye and searched code at other light levels, tt and ff_hot
input-range: all
	$(PYTHON) scripts/input_range.py

# Lowest transimpedance (ff_hot) and lowest DAC overdrive (ss_cold)
offset-worst: all
	$(SIGNOFF) sim signoff/receiver.toml offset --corner ff_hot,ss_cold --samples 50

# PB's settling after supply ramps of 100 ns, 1 us and 10 us
ramp-settle:
	$(SIGNOFF) sim signoff/receiver.toml bias_settle --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
	    --at t_ramp=100n,1u,10u --at t_after=1u --out build/ramp_settle

# Each block's shortest bench at the crossed corners, and the eye at all of them
CROSSED  := sf_cold,sf_hot,fs_cold,fs_hot,ss_lowrc_cold,ss_lowrc_hot,ff_lowv_hot,ff_highrc_cold,tt_highv_cold
BLOCKS   := bias_settle bias_startup pb_loop dac_step tia_ac rgc_loop tia_startup la_ac la_loop comparator buffer_ac ac noise eye power_down supply

crossed: all
	@for bench in $(BLOCKS); do \
	    $(SIGNOFF) sim corners/crossed.toml $$bench --corner $(CROSSED); \
	done

clean:
	rm -rf build
