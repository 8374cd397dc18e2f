# Tomrel clock synthesizer

PYTHON ?= python3
CONFIG := signoff/tomrel.toml
CORNER ?= tt

.PHONY: all sim test unit signoff bench behavioural clean

all:
	@echo "Nothing to compile: the blocks are SPICE and the benches Python."

# Loop bench at one corner
sim:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# Any bench at one corner, for example make bench BENCH=ring CORNER=ss
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: all unit signoff

# Development loop with every block behavioural
behavioural:
	mkdir -p build/behavioural
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > build/behavioural/.spiceinit
	cd build/behavioural && ngspice -b ../../benches/behavioural/loop_behavioural.sp

clean:
	rm -rf build
