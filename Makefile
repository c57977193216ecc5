# jalrectune make targets

PYTHON ?= python3
CORNER ?= tt
TEMP ?= 27
PAV ?= -15
SPEED ?= fast
START ?= +5
ERROR ?= 0
JOBS ?= $(shell nproc)

COSIM := build/cosim/search_cosim.so
# builds whose registers power up in a state drawn from the seed, for the start-up bench
STATE_SEEDS := 1 2 3
STATES := $(foreach seed,$(STATE_SEEDS),build/cosim/search_cosim_state$(seed).so)
RTL := rtl/search.sv rtl/search_cosim.sv
VLNGGEN := ngspice vlnggen -- --top-module search_cosim -Wall -Wno-DECLFILENAME

.PHONY: all cosim sweep search test signoff fit charge datasheet clean

all: cosim

# logic for ngspice's d_cosim
# vlnggen names its library after a .v argument, and with only .sv sources it writes one called .so.
# Each library is built in a folder of its own.
cosim: $(COSIM) $(STATES)

$(COSIM): $(RTL)
	rm -rf build/cosim/zeros && mkdir -p build/cosim/zeros
	cd build/cosim/zeros && $(VLNGGEN) $(addprefix ../../../,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/cosim/zeros/.so || { cat build/cosim/zeros/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	mv build/cosim/zeros/.so $@

build/cosim/search_cosim_state%.so: $(RTL)
	rm -rf build/cosim/state$* && mkdir -p build/cosim/state$*
	cd build/cosim/state$* && $(VLNGGEN) -GPOWER_UP_SEED=$* $(addprefix ../../../,$(RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f build/cosim/state$*/.so || { cat build/cosim/state$*/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	mv build/cosim/state$*/.so $@

sweep:
	$(PYTHON) -m jalrectune.sweep --corner $(CORNER) --temp $(TEMP) --pav $(PAV) --jobs $(JOBS)

search: $(COSIM)
	$(PYTHON) -m jalrectune.search --speed $(SPEED) --pav $(PAV) --start $(START) --corner $(CORNER) --temp $(TEMP) \
		--error-mv $(ERROR)

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run signoff/jalrectune.toml

fit charge datasheet:
	@echo "make $@: the model is not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
