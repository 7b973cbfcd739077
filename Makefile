# bigkeep16 build and checks

PYTHON ?= python3
BENCHES := function read sleep supply wake
STIMULUS := $(BENCHES:%=build/stimulus/%.sp)
GENERATED := cells/column.sp cells/row_decoder.sp cells/bigkeep16.sp

.PHONY: all netlists stimulus variants test signoff check function-tt clean

all: netlists stimulus variants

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

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/bigkeep16.toml

# own tests first, then the whole sign-off
check: test
	signoff run signoff/bigkeep16.toml

# function bench at the typical corner alone
function-tt: all
	signoff sim signoff/bigkeep16.toml function --corner tt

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
