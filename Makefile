PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := cells/nikgam_string.spice cells/nikgam_switch.spice

.PHONY: all views layout netlists test levels scan logic flow logic_netlist crossings records model-levels model-mismatch check plots clean

all: views levels

# generated netlists, rebuilt beside the committed copies
views: build/cells/nikgam_string.spice build/cells/nikgam_switch.spice

build/cells/nikgam_string.spice: scripts/gen_string.py
	@mkdir -p build/cells
	$(PYTHON) scripts/gen_string.py $@

build/cells/nikgam_switch.spice: scripts/gen_switch.py
	@mkdir -p build/cells
	$(PYTHON) scripts/gen_switch.py $@

# string layout, drawn by Magic in batch
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/string/nikgam_string.mag build/layout/switch/nikgam_switch.mag

# each block in a folder of its own, emptied first, because Magic loads a stale top cell it finds there
build/layout/string/nikgam_string.mag: scripts/draw_string.py scripts/gen_string.py
	@rm -rf build/layout/string && mkdir -p build/layout/string
	$(PYTHON) scripts/draw_string.py build/layout/string/nikgam_string.tcl
	cd build/layout/string && $(MAGIC) nikgam_string.tcl > magic.log 2>&1 </dev/null
	@test -s $@ || { tail -n 20 build/layout/string/magic.log; exit 1; }

build/layout/switch/nikgam_switch.mag: scripts/draw_switch.py scripts/draw_switch_logic.py scripts/gen_switch.py scripts/draw_string.py scripts/gen_string.py
	@rm -rf build/layout/switch && mkdir -p build/layout/switch
	$(PYTHON) scripts/draw_switch.py build/layout/switch/nikgam_switch.tcl
	cd build/layout/switch && $(MAGIC) nikgam_switch.tcl > magic.log 2>&1 </dev/null
	@test -s $@ || { tail -n 20 build/layout/switch/magic.log; exit 1; }

netlists:
	$(PYTHON) scripts/gen_string.py cells/nikgam_string.spice
	$(PYTHON) scripts/gen_switch.py cells/nikgam_switch.spice

# datasheet figures from the last signoff run (needs matplotlib)
plots: layout
	$(PYTHON) scripts/plot_datasheet.py --run build/signoff/nikgam --out doc
	$(PYTHON) scripts/plot_string.py build/layout/string/nikgam_string.gds doc/string_layout.png
	$(PYTHON) scripts/plot_string.py build/layout/string/nikgam_string.gds doc/switch_layout.png \
	  --switch build/layout/switch/nikgam_switch.gds --width 1000 --height 1200

test:
	$(PYTHON) -m pytest -q tests

levels: views layout
	signoff sim signoff/nikgam.toml levels --corner tt --samples 0
	@echo "code  error/mV"
	@cat build/signoff/nikgam.sim.levels/spec/levels/tt/levels_error.txt

# sequencer rtl driving the channel through d_cosim, codes 0, 63 and 1
scan: views layout
	signoff sim signoff/nikgam.toml scan --corner tt --samples 0
	@cat build/signoff/nikgam.sim.scan/spec/scan/tt/post.log

# sequencer testbench and reset test in Icarus, then the stock OpenROAD flow
logic:
	sh scripts/logic.sh

flow:
	$(PYTHON) scripts/flow.py

# both benches again on the routed netlist of the last make flow
logic_netlist:
	NETLIST=build/flow/results/sky130hd/nikgam_seq/base/6_final.v sh scripts/logic.sh

# each block's shortest bench once at the crossings of the corners, outside CI (make -j4 crossings)
CROSSINGS := ss_cold:vdd=3.6 ff_hot:vdd=3.0 ss_cold:temp=85 ff_hot:temp=-20
CROSSING_BENCHES := taps startup vddl_off stability headroom offset settle testmode levels powerdown
CROSSING_AT_offset := --at vin=0.5,1.5,2.5

crossings: $(CROSSING_BENCHES:%=build/crossings/%.txt)
	@cat $^ > build/crossings.txt
	@cat build/crossings.txt

build/crossings/%.txt: views layout
	@mkdir -p build/crossings
	@rm -f $@ $@.part
	@status=0; for crossing in $(CROSSINGS); do \
	  signoff sim signoff/nikgam.toml $* --corner $${crossing%%:*} --at $${crossing#*:} $(CROSSING_AT_$*) --samples 0 \
	    > build/crossings/$*.log 2>&1 || { echo "$* $$crossing: signoff sim failed"; status=1; }; \
	  grep -E "^($* |row |error)" build/crossings/$*.log || { echo "$* $$crossing: no figure"; status=1; }; \
	done >> $@.part; mv $@.part $@; exit $$status

# records that no row judges, for the datasheet: VHIGH current with VDDA at 0
RECORD_CORNERS := tt ss_cold ff_hot
comma := ,
space := $(empty) $(empty)

records: views layout
	@mkdir -p build
	@rm -f build/records.txt
	@signoff sim signoff/nikgam.toml vhigh_unpowered --corner $(subst $(space),$(comma),$(RECORD_CORNERS)) -j 3 \
	  > build/records.log 2>&1 || { cat build/records.log; exit 1; }
	@for corner in $(RECORD_CORNERS); do \
	  grep -E "^vhigh_unpowered $$corner: " build/records.log >> build/records.txt \
	    || { cat build/records.log; echo "vhigh_unpowered $$corner: no figure"; exit 1; }; \
	done; cat build/records.txt

# model studies outside CI, recorded in doc/model_results.rst
SIM := signoff sim signoff/nikgam.toml
MODEL_CORNERS := tt,ss_cold,ff_hot
OFFSET_INPUTS := 0.3,0.5,0.7,0.9,1.1,1.3,1.5,1.7,1.9,2.1,2.3,2.5,2.7

model-levels: views layout
	@rm -rf build/model/levels && mkdir -p build/model
	$(SIM) model --corner $(MODEL_CORNERS) --samples 0 -j 2 --out build/model/levels
	@$(PYTHON) -m model.studies levels --run build/model/levels/spec/model --out build/model \
	  > build/model/levels.txt; status=$$?; cat build/model/levels.txt; exit $$status

# the offset is sampled over the whole input range, so the draws follow the input pair handover
model-mismatch: views layout
	@rm -rf build/model/nominal build/model/taps build/model/offset && mkdir -p build/model
	$(SIM) model --corner tt --samples 0 -j 2 --out build/model/nominal
	$(SIM) taps --corner tt --samples 30 -j 2 --out build/model/taps
	$(SIM) offset --corner tt --samples 30 --at vin=$(OFFSET_INPUTS) -j 2 --out build/model/offset
	@$(PYTHON) -m model.studies mismatch --parameters build/model/nominal/spec/model/tt/model_parameters.json \
	  --taps build/model/taps/spec/taps --offset build/model/offset/spec/offset --samples 30 \
	  > build/model/mismatch.txt; status=$$?; cat build/model/mismatch.txt; exit $$status

# the configurations run side by side, since the drawn blocks' checks leave most cores idle, and each
# log is printed whole once its run ends
check: views layout test
	@for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; wait; status=0; \
	for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; cat $$log; \
	  tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
