PYTHON ?= python3
DESIGN ?= designs/csa.toml
JOBS ?=

# empty JOBS leaves each tool to use every core
JOBS_FLAG = $(if $(JOBS),-j $(JOBS))
TABLE_JOBS = $(if $(JOBS),--jobs $(JOBS))

.PHONY: all netlist layout extracted guardring views datasheet characterise signoff test tables tables-sizing equations plots clean

all: build/tables/manifest.json netlist layout extracted views signoff datasheet

# the sizing tables that the views read, when none are built yet
build/tables/manifest.json:
	$(PYTHON) -m meadow tables --grid sizing $(TABLE_JOBS)

netlist:
	$(PYTHON) -m meadow netlist $(DESIGN) -o cells/csa.spice

layout:
	$(PYTHON) -m meadow layout $(DESIGN)

# Magic's RC extraction, then the same with the vdd and vss wiring merged, which signoff simulates
extracted:
	signoff extract signoff/csa.toml csa -D reduced=
	mkdir -p build/magic
	cp build/extracted/csa.spice build/magic/csa.spice
	$(PYTHON) -m meadow reduce build/magic/csa.spice build/reduced/csa.spice
	signoff extract signoff/csa.toml csa

guardring:
	$(PYTHON) -m meadow guardring build/gds/csa.gds

# symbol, LEF and Verilog-A model, which [[rebuilt]] compares with views/
views:
	$(PYTHON) -m meadow views $(DESIGN) --output build/views
	openvaf build/views/csa.va -o build/views/csa.osdi

# after sign-off, from its report
datasheet:
	$(PYTHON) -m meadow datasheet --report build/signoff/csa/report.json --output doc/datasheet_csa.md

# full forms outside CI: 300 mismatch samples, leakage to 100 nA, noise spectra, pulses to 30 ke-
characterise:
	$(PYTHON) -m meadow characterise signoff/csa.toml --output build/characterise $(TABLE_JOBS)

signoff:
	signoff run $(JOBS_FLAG) signoff/csa.toml

test:
	$(PYTHON) -m pytest -q tests

tables:
	$(PYTHON) -m meadow tables --grid full $(TABLE_JOBS)

tables-sizing:
	$(PYTHON) -m meadow tables --grid sizing $(TABLE_JOBS)

equations:
	$(PYTHON) -m meadow equations $(DESIGN) --corner all

plots:
	$(PYTHON) -m meadow.plots --tables build/tables --output doc/tables

clean:
	rm -rf build
