PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

RTL := rtl/bk_seq.sv
BUILD := build/rtl

.PHONY: all cosim cells layout extract va

all: cosim cells layout extract va

cosim: $(BUILD)/bk_seq_cosim.vvp

cells: $(BUILD)/bk_seq_cells.sp

$(BUILD)/bk_seq_cosim.vvp: rtl/bk_seq_cosim.sv $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ rtl/bk_seq_cosim.sv $(RTL)

$(BUILD)/bk_seq_cells.v: $(RTL)
	mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -l $(BUILD)/yosys.log -p "read_slang $(RTL); synth -top bk_seq; \
		dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
		hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; \
		stat -liberty $(LIBERTY); write_verilog -noattr $@"

$(BUILD)/bk_seq_cells.sp: $(BUILD)/bk_seq_cells.v scripts/cells_to_spice.py
	python3 scripts/cells_to_spice.py $< $(CELL_SPICE) $@

# the drawn oscillator core and buffer; their plots in doc/ are redrawn with them
layout: build/layout/bk_osc.gds build/layout/bk_buf.gds

build/layout/bk_osc.gds: layout/bk_osc.py layout/bank.py layout/draw.py layout/pcells.py layout/rules.py
	python3 layout/bk_osc.py

build/layout/bk_buf.gds: layout/bk_buf.py layout/draw.py layout/pcells.py layout/rules.py
	python3 layout/bk_buf.py

# the netlists that the rows simulate: the sign-off's own extraction of each drawn cell, with its
# identical fingers grouped into one instance each, so that ngspice evaluates a group once
extract: build/extracted/bk_osc.merged.spice build/extracted/bk_buf.merged.spice

build/extracted/%.merged.spice: build/layout/%.gds scripts/merge_fingers.py
	signoff extract signoff/$*.toml $* -D $*_netlist= --to build/extracted/magic --out build/signoff/extract_$*
	python3 scripts/merge_fingers.py build/extracted/magic/$*.spice $@

# the envelope model and the step bound of the model bench, for a generic CPU (openvaf's default
# target is the build host's own)
va: build/va/bk_tx.osdi build/va/step_bound.osdi

build/va/%.osdi: model/%.va
	mkdir -p build/va
	openvaf --target_cpu generic $< -o $@

# main job: the whole transmitter at typical, with a plot of the keyed output
TX_RUN := build/signoff/beaconkeyer.sim.tx/spec/tx/tt

.PHONY: setup tx test

# python packages the project imports
setup:
	python3 -m pip install -q --disable-pip-version-check numpy matplotlib pytest gdstk

tx: setup all
	signoff sim signoff/beaconkeyer.toml tx --corner tt --samples 0
	PYTHONPATH=. python3 scripts/plot_tx.py $(TX_RUN)/tx.txt build/tx_tt.png

# measurement tests, then the sign-off of every configuration
test: setup all
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the crossings outside CI: burst, trim and div at the corners of signoff/crossings/crossings.toml
.PHONY: crossings
crossings: setup all
	python3 scripts/crossings.py

# the divider's toggling range and its start-up from forced states, from a stand-in tank at the
# sign-off corners, outside CI
.PHONY: div-range
div-range: setup all
	for corner in tt ss_cold ff_hot; do \
		signoff sim signoff/div_range/div_range.toml div_range --corner $$corner --samples 0 \
			--out build/signoff/div_range_$$corner || exit 1; \
	done

# the datasheet's curves, redrawn from the last `make test` run
SIGNOFF_RUN := build/signoff/beaconkeyer

.PHONY: plots
plots: setup
	PYTHONPATH=. python3 scripts/plot_tx.py $(SIGNOFF_RUN)/spec/tx/tt/tx.txt doc/tx_tt.png
	PYTHONPATH=. python3 scripts/plot_model.py $(SIGNOFF_RUN)/spec/model/tt doc/model_start.png
	PYTHONPATH=. python3 scripts/plot_datasheet.py $(SIGNOFF_RUN) doc
