PYTHON ?= python3
CONFIG := signoff/vga24.toml

.PHONY: all compile layout extract picture tables trim-table check-tables sim share bias test unit signoff signoff-macro signoff-core crossings compression noise plots leakage clean

all: check-tables compile

compile:
	$(PYTHON) -m compileall -q vga24 benches
	signoff validate $(CONFIG)

# drawn core, never committed
layout:
	mkdir -p build
	$(PYTHON) layout/vga_core.py --gds build/vga_core.gds

# the extracted core that the trim table and the crossings simulate, as sign-off does
extract: layout
	signoff extract $(CONFIG) vga_core

picture:
	$(PYTHON) layout/vga_core.py --gds build/vga_core.gds --picture doc/vga_core.png

# generated data, committed with their generators
tables:
	$(PYTHON) -m vga24.gmid --folder build/gmid

trim-table: extract
	$(PYTHON) -m vga24.tabulate data/trim_table.csv

check-tables: extract
	$(PYTHON) -m vga24.tabulate build/trim_table.csv --compare data/trim_table.csv

sim:
	signoff sim $(CONFIG) trim --corner tt
	signoff sim $(CONFIG) stab --corner tt
	signoff sim $(CONFIG) idle --corner tt
	signoff sim $(CONFIG) model --corner tt

# bias block testbench over process, temperature and supply
bias:
	$(PYTHON) benches/bias.py --folder build/bias

# stage-2 dump share at 24 GHz, dumps present and removed
share:
	$(PYTHON) benches/share.py

unit:
	$(PYTHON) -m pytest -q tests

# the two configurations are independent, so make -j runs them side by side
signoff: signoff-macro signoff-core

signoff-macro: layout compile
	signoff run $(CONFIG)

# two cores, so that the macro's run keeps the rest
signoff-core: layout
	signoff run -j 2 signoff/vga_core.toml

test: all unit signoff

crossings: extract
	$(PYTHON) -m vga24.crossings

# records too long for CI, their results committed
compression: extract
	$(PYTHON) benches/compression.py --folder build/compression --output data/compression.csv

# added noise by element at tt and ss_hot
noise: extract
	$(PYTHON) benches/noise.py --folder build/noise --output data/noise_split.csv

plots: extract picture
	$(PYTHON) -m vga24.plots --folder build/plots

leakage: extract
	$(PYTHON) benches/leakage.py --folder build/leakage

clean:
	rm -rf build
