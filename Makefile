# bigkeep16 build and checks

PYTHON ?= python3
BENCHES := function read sleep supply wake
STIMULUS := $(BENCHES:%=build/stimulus/%.sp)
GENERATED := cells/column.sp cells/row_decoder.sp cells/bigkeep16.sp

PYTHON_KLAYOUT ?= $(PYTHON_EXE)

.PHONY: all netlists stimulus variants layout picture test signoff check function-tt clean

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

clean:
	rm -rf build
