PYTHON ?= python3
CORNER ?= tt
VDD ?= 1.8
T ?= 27

RTL = rtl/yerlatch_ctrl.sv
BENCH_RTL = tb/yerlatch_seq.sv tb/yerlatch_bench.sv
CONFIGS = $(wildcard signoff/*.toml)
LIMITS = $(wildcard signoff/*.limits.toml)

# process names map onto the lock's corners
corner_of = $(or $(filter $(1),tt ss_cold ff_hot sf_cold fs_hot),$(patsubst tt,tt,$(patsubst ss,ss_cold,$(patsubst ff,ff_hot,$(patsubst sf,sf_cold,$(patsubst fs,fs_hot,$(1)))))))
SIM_CORNER = $(call corner_of,$(CORNER))
SIM_OUT = build/sim/$(SIM_CORNER)_$(VDD)V_$(T)C

# run folders of se_codes and model at the five corners, for the datasheet plots
SE_CODES_RUNS ?= build/se_codes
MODEL_RUNS ?= build/model/all

.PHONY: all build sim cal model layout layout-png tables netlists generated test unit signoff clean \
	mismatch crossings ctrl flow flow-png thresholds offsets plots

all: build

build: build/tb/macro.vvp build/tb/walk.vvp build/layout/column.gds

build/tb/macro.vvp: $(RTL) $(BENCH_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/tb/walk.vvp: $(RTL) $(BENCH_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -DWALK -o $@ $^

netlists:
	$(PYTHON) tools/gen_netlists.py

tables:
	$(PYTHON) tools/tables.py

SIM_MACRO = signoff sim signoff/yerlatch.toml macro --corner $(SIM_CORNER) --at vdd=$(VDD) --at temp=$(T) --out $(SIM_OUT)

sim: build
	$(SIM_MACRO)

# signoff sim exits 1 when any row misses, so cal goes on to the rawfile, whose absence fails it
cal: build
	-$(SIM_MACRO)
	$(PYTHON) benches/macro_post.py --cal --vdd $(VDD) $$(find $(SIM_OUT) -name macro.raw | head -n 1)

MODEL_OUT = build/model/$(SIM_CORNER)
MODEL_CORNERS = tt,ss_cold,ff_hot,sf_cold,fs_hot

model:
	signoff sim signoff/yerlatch.toml model --corner $(SIM_CORNER) --out $(MODEL_OUT)
	@cat $(MODEL_OUT)/spec/model/$(SIM_CORNER)/model_table.txt

# the controller bench's thresholds from the model at every corner
thresholds:
	signoff sim signoff/yerlatch.toml model --corner $(MODEL_CORNERS) -j 2 --out build/model/all
	$(PYTHON) model/thresholds.py build/model/all/spec/model \
	    --run "signoff sim signoff/yerlatch.toml model --corner $(MODEL_CORNERS), $$(date +%F)"

# sense-amplifier offset mean and sigma for the model, 30 samples at every corner
offsets:
	signoff sim signoff/yerlatch.toml sa_offset --corner $(MODEL_CORNERS) --samples 30 -j 2 --out build/offsets
	$(PYTHON) model/offsets.py build/offsets/spec/sa_offset \
	    --run "signoff sim signoff/yerlatch.toml sa_offset --corner $(MODEL_CORNERS) --samples 30, $$(date +%F)"

layout: build/layout/column.gds
	signoff run signoff/column.toml --only drc,lvs,pex -j 2

# the picture needs KLayout's Python module, which $(PYTHON_EXE) has
layout-png: build/layout/column.gds
	$${PYTHON_EXE:?the picture needs PYTHON_EXE with the klayout module} layout/render.py build/layout/column.gds doc/column_layout.png

# the controller through the kit's stock OpenROAD flow on two threads, in build/flow/ctrl
flow:
	$(PYTHON) benches/ctrl_flow.py --work build/flow/ctrl

flow-png:
	$${PYTHON_EXE:?the picture needs PYTHON_EXE with the klayout module} layout/ctrl_render.py \
	    build/flow/ctrl/results/sky130hd/yerlatch_ctrl/base/6_final.gds doc/ctrl_layout.png

build/layout/column.gds: layout/column.py cells/bitcell.spice cells/precharge.spice cells/sense_amp.spice cells/write_driver.spice
	$(PYTHON) layout/column.py --out $@

# 30 fixed-seed samples of the far column at every corner, beyond the 10 at two corners in CI
mismatch: build
	signoff sim signoff/yerlatch.toml column_mc --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 30 \
	    -j 2 --out build/mismatch

# each block's shortest bench where the specification's ranges cross: slow and cold at the top
# supply, fast and hot at the bottom one; then drift along the other diagonal
CROSSING_BENCHES = se_codes sa_offset snm dout_latch decoder phase_gen
crossings: build
	@status=0; \
	signoff sim signoff/yerlatch.toml $(CROSSING_BENCHES) --corner ss_cold --at vdd=1.95 --at temp=-40 \
	    -j 2 --out build/crossings/ss_1v95_m40 || status=1; \
	signoff sim signoff/yerlatch.toml $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.6 --at temp=125 \
	    -j 2 --out build/crossings/ff_1v6_125 || status=1; \
	signoff sim signoff/yerlatch.toml drift --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at diagonal=1 \
	    -j 2 --out build/crossings/drift_diagonal || status=1; \
	exit $$status

# the controller's Icarus bench and reset test, as signoff runs them
ctrl:
	$(PYTHON) benches/ctrl_bench.py --out build/ctrl/bench
	$(PYTHON) benches/ctrl_bench.py --reset --out build/ctrl/reset

# the datasheet plots in doc/, drawn from se_codes and model runs that already exist
plots:
	$(PYTHON) tools/plots.py --se-codes $(SE_CODES_RUNS) --model $(MODEL_RUNS) --out doc

generated:
	$(PYTHON) tools/gen_netlists.py --check

unit: generated
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	    echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: build unit signoff

clean:
	rm -rf build
