PYTHON ?= python3
DESIGN ?= designs/csa.toml

.PHONY: all netlist layout signoff test clean

all: netlist layout signoff

netlist:
	$(PYTHON) -m meadow netlist $(DESIGN) -o cells/csa.spice

layout:
	$(PYTHON) -m meadow layout $(DESIGN)

signoff:
	signoff run signoff/csa.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
