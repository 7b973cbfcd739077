# bigkeep16 build and checks

PYTHON ?= python3
BENCHES := function read sleep supply wake powerup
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
