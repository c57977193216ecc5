# jalrectune make targets

PYTHON ?= python3
CORNER ?= tt
TEMP ?= 27
PAV ?= -15
SPEED ?= fast
START ?= +5
JOBS ?= $(shell nproc)

COSIM := build/cosim/search_cosim.so
RTL := rtl/search.sv rtl/search_cosim.sv

.PHONY: all cosim sweep search test signoff fit charge datasheet clean

all: cosim

# logic for ngspice's d_cosim
# vlnggen names its library after a .v argument, and with only .sv sources it writes one called .so.
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module search_cosim -Wall -Wno-DECLFILENAME $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	mv build/cosim/.so $@

sweep:
	$(PYTHON) -m jalrectune.sweep --corner $(CORNER) --temp $(TEMP) --pav $(PAV) --jobs $(JOBS)

search: $(COSIM)
	$(PYTHON) -m jalrectune.search --speed $(SPEED) --pav $(PAV) --start $(START) --corner $(CORNER) --temp $(TEMP)

test: $(COSIM)
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM)
	signoff run signoff/jalrectune.toml

fit charge datasheet:
	@echo "make $@: the model is not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
