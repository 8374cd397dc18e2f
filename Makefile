# Tomrel clock synthesizer

PYTHON ?= python3
CONFIG := signoff/tomrel.toml
CORNER ?= tt
OUT ?= build/bench

.PHONY: all setup sim test unit signoff bench plots behavioural loop-long hold bias-startup ring-groups crossings wires logic clean

all:
	@echo "Nothing to compile: the blocks are SPICE, the benches Python, and the logic benches build their own."

# Pinned Python packages
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Loop bench at one corner
sim: setup
	signoff sim $(CONFIG) loop --corner $(CORNER) -j 1 --out $(OUT)/loop_$(CORNER)

# Any bench at one corner, for example make bench BENCH=ring CORNER=ss
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j 1 --out $(OUT)/$(BENCH)_$(CORNER)

# Datasheet plots into doc/plots from a sign-off run's folder, for example
# make plots RUN=build/bench/ring_tt/spec CORNERS=tt PLOTS=tuning NAME="development run of commit HASH"
RUN ?= build/signoff/tomrel/spec
NAME ?=
CORNERS ?= tt ss ff
PLOTS ?= tuning lock ramp cancellation noise
plots: setup
	$(PYTHON) -m model.plots --run $(RUN) --out doc/plots --corners "$(CORNERS)" --plots "$(PLOTS)" --name "$(NAME)"

unit: setup
	$(PYTHON) -m pytest -q tests

# The whole run's CPU, every bench, fault and ngspice child included, against
# the 150-minute target, read from the shell's own child times
CPU_TARGET_MIN := 150
signoff:
	@mkdir -p build
	@bash -c 'signoff run $(CONFIG); status=$$?; times > build/signoff_times.txt; \
	  tail -n 1 build/signoff_times.txt | awk -v target=$(CPU_TARGET_MIN) '"'"'{ \
	    split($$1, user, /[ms]/); split($$2, kernel, /[ms]/); \
	    minutes = user[1] + user[2] / 60 + kernel[1] + kernel[2] / 60; \
	    printf "CPU of the whole signoff run: %.1f minutes against the %d-minute target%s\n", minutes, target, \
	      (minutes > target ? ", over it (cpu_budget)" : "") }'"'"'; exit $$status'

test: all setup unit signoff

# Whole transistor loop from the settled state at tt, a 50 ps step, 600 ns
loop-long:
	signoff sim benches/loop_long.toml long --corner tt -j 1 --out $(OUT)/loop_long

# Hold and cold-start bench at ss and ff, outside CI
hold:
	signoff sim $(CONFIG) hold --corner ss -j 1 --out $(OUT)/hold_ss
	signoff sim $(CONFIG) hold --corner ff -j 1 --out $(OUT)/hold_ff

# Ring spread by device group at tt, outside CI
ring-groups:
	signoff sim $(CONFIG) ring_groups --corner tt -j 1 --out $(OUT)/ring_groups_tt

# Bias block start-up from a supply ramp at the corners and two crossings, outside CI
bias-startup:
	$(PYTHON) benches/bias_startup.py $(OUT)/bias_startup

# Cp, ff, ring and model benches at the crossings of the ranges, outside CI; writes doc/crossings.rst
JOBS ?= 4
crossings:
	$(PYTHON) benches/crossings.py --jobs $(JOBS) --out build/crossings

# Every bench at every corner with the wire loads doubled, outside CI; writes doc/wires.rst.
# BASE is a sign-off run at the estimated load, for example the last make test's.
BASE ?= build/signoff/tomrel
BASE_NAME ?= sign-off run in $(BASE)
wires:
	$(PYTHON) benches/wires.py --jobs $(JOBS) --base $(BASE) --base-name "$(BASE_NAME)"

# Logic bench in Verilator and Icarus
logic:
	signoff sim $(CONFIG) logic -j 1 --out $(OUT)/logic

# Development loop with every block behavioural
behavioural:
	mkdir -p build/behavioural
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > build/behavioural/.spiceinit
	cd build/behavioural && ngspice -b ../../benches/behavioural/loop_behavioural.sp

clean:
	rm -rf build
