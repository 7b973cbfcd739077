# bigkeep16 build and checks

PYTHON ?= python3
BENCHES := function read sleep sleep_parts supply wake powerup
STIMULUS := $(BENCHES:%=build/stimulus/%.sp)
GENERATED := cells/column.sp cells/row_decoder.sp cells/bigkeep16.sp

PYTHON_KLAYOUT ?= $(PYTHON_EXE)

.PHONY: all netlists stimulus variants layout picture plots test signoff check function-tt logic flow clean

all: netlists stimulus variants layout

# regenerate the regular netlists from their scripts
netlists:
	$(PYTHON) cells/column.py
	$(PYTHON) cells/row_decoder.py
	$(PYTHON) cells/bigkeep16.py

stimulus: $(STIMULUS)

build/stimulus/%.sp: benches/stimulus.py
	$(PYTHON) benches/stimulus.py $*

variants:
	$(PYTHON) benches/variants.py

# draw the column from its Magic script
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/column.gds

build/layout/column.gds: layout/column.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/column.tcl > build/layout/column.log 2>&1 || (tail -20 build/layout/column.log; exit 1)
	@test -s $@ || (echo "magic wrote no $@"; tail -20 build/layout/column.log; exit 1)
	@echo "wrote $@"

# picture of the column for the documents
picture: build/layout/column.gds
	$(PYTHON_KLAYOUT) layout/picture.py

# datasheet plots from a sign-off run folder, named in PLOT_LABEL
PLOT_RUN ?= build/signoff/bigkeep16/spec
PLOT_LABEL ?= $(error name the run that made the figures in PLOT_LABEL)
plots:
	$(PYTHON) doc/plots.py $(PLOT_RUN) --label "$(PLOT_LABEL)"

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/column.toml
	signoff run signoff/bigkeep16.toml

# own tests first, then the whole sign-off
check: test
	signoff run signoff/column.toml
	signoff run signoff/bigkeep16.toml

# function bench at the typical corner alone
function-tt: all
	signoff sim signoff/bigkeep16.toml function --corner tt

# sequencer testbench and reset test in Icarus
logic:
	$(PYTHON) tb/run_logic.py

# sequencer through the OpenROAD flow, alone
flow:
	$(PYTHON) flow/sequencer_flow.py

clean:
	rm -rf build

# Records outside CI
# Each target reruns its simulations and writes its figures, failures too, into doc/.
RECORDS := corners/records.toml
CROSSINGS := corners/crossings.toml
CORES ?= 2
COMMIT = $(shell git describe --always --dirty)
VTH_SAMPLES ?= 200
VTH_COMMAND = signoff sim $(RECORDS) vth_mismatch --corner tt --samples $(VTH_SAMPLES)

.PHONY: mismatch-vth

# threshold sigma of the bit-cell devices against the kit's delvto
mismatch-vth: all
	-$(VTH_COMMAND) -j $(CORES)
	$(PYTHON) benches/vth_spread.py build/signoff/records.sim.vth_mismatch/spec/vth_mismatch \
		--samples $(VTH_SAMPLES) --command "$(VTH_COMMAND)" --commit $(COMMIT) --out doc/mismatch_vth.rst

# corner crossings, each block's shortest bench once
CROSSING_BENCHES ?= read sa_offset read_disturb write_margin sleep
CROSSING_CORNERS ?= ss_cold_hv,ff_hot_lv,ss_cold_rclow,ff_hot_rchigh
WAKE_CROSSINGS ?= $(CROSSING_CORNERS),ss_hot,sf_hot
CROSSINGS_BLOCKS = signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out build/signoff/crossings.blocks
CROSSINGS_WAKE = signoff sim $(CROSSINGS) wake --corner $(WAKE_CROSSINGS) --out build/signoff/crossings.wake

# read path with mismatch at the corner of the smallest bitline differential
READ_CORNER ?= sf_cold
READ_SAMPLES ?= 20
OFFSET_SAMPLES ?= 40
READ_MISMATCH = signoff sim signoff/bigkeep16.toml read --corner $(READ_CORNER) --samples $(READ_SAMPLES) --out build/signoff/records.read
OFFSET_MISMATCH = signoff sim signoff/bigkeep16.toml sa_offset --corner $(READ_CORNER) --samples $(OFFSET_SAMPLES) --out build/signoff/records.offset

# SLEEP phase sweeps, each at its worst corner
# Each sleep sweep runs in parts side by side, each a first entry of its phase list and a count.
SLEEP_PARTS ?= 0:2 2:2 4:2
# The wake sweep runs in parts side by side, each a first phase and a count.
WAKE_PARTS ?= 0:4 4:3 7:3
WAKE_SWEEP = signoff sim $(RECORDS) wake_sweep --corner fs_hot --at phase_first=$(1) --at phase_count=$(2) --out build/signoff/records.wake_sweep_$(1)
SLEEP_SWEEP = signoff sim $(RECORDS) sleep_$(1) --corner $(2) --at phase_first=$(3) --at phase_count=$(4) --out build/signoff/records.sleep_$(1)_$(3)

# the wake bench without the solver guide, every cell compared across both sleeps
# FLIP_MODE 0 keeps the bench's solver settings, 1 limits the step to 0.1 ns and 2 sets reltol 1e-4.
FLIP_CORNER ?= sf_cold
FLIP_MODE ?= 0
FLIP_RERUN = signoff sim $(RECORDS) flip_rerun --corner $(FLIP_CORNER) --at flip_mode=$(FLIP_MODE) --out build/signoff/records.flip_rerun_$(FLIP_MODE)

# Save a signoff sim log under its command line, and go on when runs fail, so that failures are recorded too.
define logged
	mkdir -p build/records
	echo '$$ $(1)' > $(2)
	-$(1) -j $(3) >> $(2) 2>&1
endef

.PHONY: crossings read-mismatch wake-phase sleep-phase flip-rerun sleep-parts

# sleep current by part at every corner
SLEEP_PARTS_CORNERS ?= ff_hot,tt,ss_cold,sf_cold,fs_hot
SLEEP_PARTS_RUN = signoff sim $(RECORDS) sleep_parts --corner $(SLEEP_PARTS_CORNERS) --out build/signoff/records.sleep_parts

sleep-parts: all
	$(call logged,$(SLEEP_PARTS_RUN),build/records/sleep_parts.log,$(CORES))
	$(PYTHON) benches/sim_record.py sleep-parts build/records/sleep_parts.log --commit $(COMMIT) --out doc/sleep_parts.rst

crossings: all
	$(call logged,$(CROSSINGS_BLOCKS),build/records/crossings_blocks.log,$(CORES))
	$(if $(WAKE_CROSSINGS),$(call logged,$(CROSSINGS_WAKE),build/records/crossings_wake.log,$(CORES)))
	$(PYTHON) benches/sim_record.py crossings build/records/crossings_blocks.log \
		$(if $(WAKE_CROSSINGS),build/records/crossings_wake.log) --commit $(COMMIT) --out doc/crossings.rst

read-mismatch: all
	$(call logged,$(READ_MISMATCH),build/records/read_mismatch.log,$(CORES))
	$(call logged,$(OFFSET_MISMATCH),build/records/offset_mismatch.log,$(CORES))
	$(PYTHON) benches/sim_record.py read-mismatch build/records/read_mismatch.log build/records/offset_mismatch.log \
		--commit $(COMMIT) --out doc/read_mismatch.rst

wake-phase: all
	mkdir -p build/records
	$(foreach part,$(WAKE_PARTS),echo '$$ $(call WAKE_SWEEP,$(word 1,$(subst :, ,$(part))),$(word 2,$(subst :, ,$(part))))' > build/records/wake_phase_$(word 1,$(subst :, ,$(part))).log;)
	$(foreach part,$(WAKE_PARTS),($(call WAKE_SWEEP,$(word 1,$(subst :, ,$(part))),$(word 2,$(subst :, ,$(part)))) -j 1 >> build/records/wake_phase_$(word 1,$(subst :, ,$(part))).log 2>&1 || true) &) wait
	$(PYTHON) benches/sim_record.py wake-phase $(foreach part,$(WAKE_PARTS),build/records/wake_phase_$(word 1,$(subst :, ,$(part))).log) \
		$(foreach part,$(WAKE_PARTS),--posts build/signoff/records.wake_sweep_$(word 1,$(subst :, ,$(part))) wake_sweep) \
		--commit $(COMMIT) --out doc/wake_phase.rst

# The read sweep runs at fs_hot and the write sweep at sf_cold, every part on its own core.
SLEEP_RUNS = $(foreach part,$(SLEEP_PARTS),read:fs_hot:$(part) write:sf_cold:$(part))
sleep_field = $(word $(2),$(subst :, ,$(1)))
sleep_command = $(call SLEEP_SWEEP,$(call sleep_field,$(1),1),$(call sleep_field,$(1),2),$(call sleep_field,$(1),3),$(call sleep_field,$(1),4))
sleep_log = build/records/sleep_$(call sleep_field,$(1),1)_$(call sleep_field,$(1),3).log

sleep-phase: all build/stimulus/sleep_read.sp build/stimulus/sleep_write.sp
	mkdir -p build/records
	$(foreach run,$(SLEEP_RUNS),echo '$$ $(call sleep_command,$(run))' > $(call sleep_log,$(run));)
	$(foreach run,$(SLEEP_RUNS),($(call sleep_command,$(run)) -j 1 >> $(call sleep_log,$(run)) 2>&1 || true) &) wait
	$(PYTHON) benches/sim_record.py sleep-phase $(foreach run,$(SLEEP_RUNS),$(call sleep_log,$(run))) \
		$(foreach run,$(SLEEP_RUNS),--posts build/signoff/records.sleep_$(call sleep_field,$(run),1)_$(call sleep_field,$(run),3) sleep_$(call sleep_field,$(run),1)) \
		--commit $(COMMIT) --out doc/sleep_phase.rst

# The log keeps the count of changed cells at each instant of comparison.
flip-rerun: all
	$(call logged,$(FLIP_RERUN),build/records/flip_rerun_$(FLIP_MODE).log,1)
	@grep -h "flip_check\|flipped_cells" build/records/flip_rerun_$(FLIP_MODE).log || true

# Timed model records
# Two chains run side by side, so at most two macro transients run at a time: the model bench at fs_hot and
# across the tt supplies, and the model bench at ff_hot with the sleep bench at ff, one run a temperature.
# Each sleep run is its own signoff sim with the bench's own time limit, so a run that stops leaves the others.
# MODEL_RUNS= writes the record from the saved logs and run folders alone.
MODEL_SUPPLIES ?= 1.62,1.71,1.8,1.89,1.98
SLEEP_TEMPS ?= 85 55 25
MODEL_RUNS ?= yes
MODEL_WAKE = signoff sim signoff/bigkeep16.toml model --corner fs_hot --out build/signoff/model_records.fs_hot
MODEL_SUPPLY = signoff sim signoff/bigkeep16.toml model --corner tt --at vdd=$(MODEL_SUPPLIES) --out build/signoff/model_records.supply
MODEL_HOT = signoff sim signoff/bigkeep16.toml model --corner ff_hot --out build/signoff/model_records.ff_hot
MODEL_SLEEP = signoff sim signoff/bigkeep16.toml sleep --corner ff_hot --at temp=$(1) --out build/signoff/model_records.sleep_$(1)
MODEL_SLEEP_LOGS = $(foreach temp,$(SLEEP_TEMPS),build/records/model_sleep_$(temp).log)
MODEL_LOGS = build/records/model_wake.log build/records/model_supply.log build/records/model_hot.log $(MODEL_SLEEP_LOGS)

.PHONY: model-records

model-records: all
ifneq ($(MODEL_RUNS),)
	mkdir -p build/records
	printf '$$ %s\n# commit %s\n' '$(MODEL_WAKE)' '$(COMMIT)' > build/records/model_wake.log
	printf '$$ %s\n# commit %s\n' '$(MODEL_SUPPLY)' '$(COMMIT)' > build/records/model_supply.log
	printf '$$ %s\n# commit %s\n' '$(MODEL_HOT)' '$(COMMIT)' > build/records/model_hot.log
	$(foreach temp,$(SLEEP_TEMPS),printf '$$ %s\n# commit %s\n' '$(call MODEL_SLEEP,$(temp))' '$(COMMIT)' > build/records/model_sleep_$(temp).log;)
	(($(MODEL_WAKE) -j 1 >> build/records/model_wake.log 2>&1; $(MODEL_SUPPLY) -j 1 >> build/records/model_supply.log 2>&1) || true) & \
		(($(MODEL_HOT) -j 1 >> build/records/model_hot.log 2>&1; \
		$(foreach temp,$(SLEEP_TEMPS),$(call MODEL_SLEEP,$(temp)) -j 1 >> build/records/model_sleep_$(temp).log 2>&1;)) || true) & wait
endif
	$(PYTHON) benches/model_records.py --wake-run build/signoff/model_records.fs_hot/spec/model/fs_hot \
		--wake-doc doc/wake_phase.rst --supply-run build/signoff/model_records.supply --supplies $(MODEL_SUPPLIES) \
		--sleep-run build/signoff/model_records.ff_hot/spec/model/ff_hot --sleep-logs $(MODEL_SLEEP_LOGS) \
		--logs $(MODEL_LOGS) --commit $(COMMIT) --out doc/model_records.rst

# Retention margin
# Each corner's sleep run gives its settled VVSS, at which the hold margin of the
# retention 3-sigma cell is then measured. CORES sleep runs go side by side.
RETENTION_CORNERS ?= tt,ss_cold,ff_hot,sf_cold,fs_hot

.PHONY: retention-margin

retention-margin: all
	$(PYTHON) benches/retention_margin.py --corners $(RETENTION_CORNERS) --cores $(CORES) \
		--commit $(COMMIT) --out doc/retention_margin.rst
