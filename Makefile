# Build targets

NGSPICE_SCRIPTS := /usr/local/share/ngspice/scripts
COSIM_SOURCES := rtl/sar_cosim.sv rtl/sar_sequencer.sv

.PHONY: cosim

cosim: build/cosim/sar_cosim.so

# Widen the shim's bit masks to 64 bits because its int masks misread outputs above bit 30
# vlnggen takes the shim from its working folder first, and names the library after a .v source only
build/cosim/sar_cosim.so: $(COSIM_SOURCES) Makefile
	rm -rf build/cosim
	mkdir -p build/cosim
	cp -r $(NGSPICE_SCRIPTS)/src build/cosim/src
	sed -i 's/(1 << /(1ULL << /g' build/cosim/src/verilator_shim.cpp
	cd build/cosim && ngspice $(NGSPICE_SCRIPTS)/vlnggen $(abspath $(COSIM_SOURCES))
	mv build/cosim/.so $@

.PHONY: test demo blocks clean

CORES ?= $(shell nproc)

# Build everything from source, then run the unit tests and the whole sign-off
test: cosim
	python3 -m pytest -q tests
	signoff run -j $(CORES) signoff/sar.toml

# Convert the twelve DC levels at the typical corner and print the codes
demo: cosim
	signoff sim signoff/sar.toml levels --corner tt
	cat build/signoff/sar.sim.levels/spec/levels/tt/post.log

# Run the block benches that no locked row needs, at every corner
blocks: cosim
	signoff sim -j $(CORES) benches/blocks.toml comparator clock_gate parasitic sampler dac_settling --corner tt,ss_cold,ff_hot

clean:
	rm -rf build
