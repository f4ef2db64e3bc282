# wade-gate build

PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
CONFIG = signoff/wg.toml
CELLS = wg_rxinv_1 wg_rxnor2_1
JOBS ?= 2
VENV = .venv/installed

.PHONY: all venv layout views extract lib verilog test test-sim signoff check tools clean

all: layout extract lib verilog

# environment
venv: $(VENV)

$(VENV): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

tools:
	@for tool in magic netgen ngspice klayout $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done

# drawn views
layout: $(VENV)
	$(PYTHON) -m wadegate.build --out build $(CELLS)

views: layout lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

extract: layout tools
	$(SIGNOFF) extract $(CONFIG)

# timing and power views
lib: extract
	$(PYTHON) -m wadegate.characterise --jobs $(JOBS) $(CELLS)

verilog: lib
	$(PYTHON) -m wadegate.characterise.verilog build/lib/wg__tt_025C_1v80.lib build/verilog $(CELLS)

# tests
test: $(VENV)
	$(PYTHON) -m pytest -q -m "not sim" tests

test-sim: extract
	$(PYTHON) -m pytest -q -m sim tests

# sign-off
signoff: extract lib verilog
	$(SIGNOFF) run $(CONFIG)

check: test test-sim signoff

clean:
	rm -rf build
