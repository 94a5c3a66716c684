PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
CROSSED_JOBS ?= 2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
export PDK_ROOT

.PHONY: all deps netlist layout main plots test pytest signoff crossed incm mismatch spectra thd-mismatch ramp clean FORCE

all: main

netlist: $(NETLISTS)

# xschem comments out the top .subckt unless top_is_subckt is set, and exits 0 on a missing symbol
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -qi '^\.subckt $*\b' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { rm -f $@; exit 1; }

include layout/layout.mk

layout: $(LAYOUT_GDS)

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

main: deps netlist layout
	$(MAKE) -j2 build/main/response.log build/main/thd.log
	$(PYTHON) -m hokfilt.plot --runs build/main --out build/main

# the main job's runs at the typical corner, each in its own folder; the tone runs at 27 C alone,
# where the thd row would add both ends of the temperature range
MAIN_AT_thd = --at temp=27
build/main/%.log: FORCE
	@mkdir -p $(@D)
	signoff sim signoff/hokfilt.toml $* --corner tt $(MAIN_AT_$*) --out build/main/$* > $@ 2>&1; status=$$?; cat $@; exit $$status

# the datasheet's plots in doc/: the main job's runs, and the model, noise and start-up benches at tt
plots: main layout
	$(MAKE) -j3 build/plots/model.log build/plots/noise.log build/plots/startup.log
	$(PYTHON) -m hokfilt.plot --runs build/main --more build/plots

build/plots/%.log: FORCE
	@mkdir -p $(@D)
	signoff sim -j 2 signoff/hokfilt.toml $* --corner tt --out build/plots/$* > $@ 2>&1; status=$$?; cat $@; exit $$status

test: deps netlist pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run signoff/integrator1.toml
	signoff run signoff/hokfilt.toml
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending

# sweeps outside CI: each starts from an empty build folder and stamps its results files with the
# commit and view it ran on. results/ is left out of the dirty test because the sweeps rewrite it.
REVISION = $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)$(shell git status --porcelain --untracked-files=no -- . ':!results' | grep -q . && echo -dirty)
STAMP = echo '\# commit $(REVISION), integrator 1 extracted, the rest schematic'

# crossed corners: the clock generator, the tone and the model bench (settling and the model's
# agreement) at each corner's own temperature, CROSSED_JOBS at a time (CROSSED_ONLY runs a subset,
# and the results files then hold only those corners)
CROSSED_ONLY ?=
crossed: netlist layout
	rm -rf build/crossed build/crossed.stamp
	@mkdir -p build/crossed results
	$(STAMP) > build/crossed.stamp
	awk -F' = ' -v only=" $(CROSSED_ONLY) " '/^name/ {name = $$2; gsub(/"/, "", name)} \
	  /^temp/ && (only == "  " || index(only, " " name " ")) {print name, $$2}' sweeps/crossed.toml | \
	xargs -P $(CROSSED_JOBS) -n 2 sh -c 'signoff sim -j 1 sweeps/crossed.toml clockgen thd model bias --corner $$0 --at temp=$$1 \
	  --out build/crossed/$$0 > build/crossed/$$0.log 2>&1 || echo "$$0: signoff sim exited $$?" >> build/crossed/$$0.log'
	{ cat build/crossed.stamp; echo "row,where,value,unit,netlist"; \
	  for file in build/crossed/*/spec/values.csv; do tail -n +2 $$file; done; } > results/crossed.csv
	{ cat build/crossed.stamp; cat build/crossed/*.log | grep -E '^row|exited'; } > results/crossed.log

# the tone at both ends of the input common-mode range, each end at the corner and temperature
# where it hurts most: high at slow and cold (pair headroom), low at fast and hot (plate leakage)
incm: netlist layout
	rm -rf build/incm build/incm.stamp
	@mkdir -p build/incm results
	$(STAMP) > build/incm.stamp
	printf '%s\n' 'tt 27 0.1' 'tt 27 -0.1' 'slow -40 0.1' 'fast 125 -0.1' | \
	xargs -P 2 -L 1 sh -c 'signoff sim -j 1 signoff/hokfilt.toml thd --corner $$0 --at temp=$$1 --at incm=$$2 \
	  --out build/incm/$$0_$$2 > build/incm/$$0_$$2.log 2>&1 || echo "$$0 $$2: signoff sim exited $$?" >> build/incm/$$0_$$2.log'
	{ cat build/incm.stamp; echo "row,where,value,unit,netlist"; \
	  for file in build/incm/*/spec/values.csv; do tail -n +2 $$file; done; } > results/incm.csv
	{ cat build/incm.stamp; cat build/incm/*.log | grep -E '^row|exited'; } > results/incm.log

# stability and start-up with mismatch at tt
mismatch: netlist layout
	rm -rf build/mismatch build/mismatch.log build/mismatch.stamp
	@mkdir -p build/mismatch results
	$(STAMP) > build/mismatch.stamp
	signoff sim -j 4 sweeps/mismatch.toml stability startup --corner tt --out build/mismatch > build/mismatch.log 2>&1 || \
	  echo "signoff sim exited $$?" >> build/mismatch.log
	cat build/mismatch.stamp build/mismatch/spec/values.csv > results/mismatch.csv
	{ cat build/mismatch.stamp; grep -E '^row|exited' build/mismatch.log; } > results/mismatch.log

# long model spectra at tt: 100 fixed-seed mismatch draws of the OTA transfers and noise, no
# settling errors or reset residues (those need the step run)
LONG_JOBS ?= 4
spectra: netlist layout
	rm -rf build/spectra build/spectra.log build/spectra.stamp
	@mkdir -p build/spectra results
	$(STAMP) > build/spectra.stamp
	signoff sim -j $(LONG_JOBS) sweeps/spectra.toml spectrum --corner tt --samples 100 --out build/spectra \
	  > build/spectra.log 2>&1 || echo "signoff sim exited $$?" >> build/spectra.log
	cat build/spectra.stamp build/spectra/spec/values.csv > results/spectra.csv
	{ cat build/spectra.stamp; grep -E '^spectrum|^row|exited' build/spectra.log; } > results/spectra.log

# the tone at 125 C on the extracted core with fixed-seed mismatch, tt
THD_SAMPLES ?= 6
thd-mismatch: netlist layout
	rm -rf build/thd_mismatch build/thd_mismatch.log build/thd_mismatch.stamp
	@mkdir -p build/thd_mismatch results
	$(STAMP) > build/thd_mismatch.stamp
	signoff sim -j $(LONG_JOBS) signoff/hokfilt.toml thd --corner tt --at temp=125 --samples $(THD_SAMPLES) \
	  --out build/thd_mismatch > build/thd_mismatch.log 2>&1 || echo "signoff sim exited $$?" >> build/thd_mismatch.log
	cat build/thd_mismatch.stamp build/thd_mismatch/spec/values.csv > results/thd_mismatch.csv
	{ cat build/thd_mismatch.stamp; grep -E '^thd|^row|exited' build/thd_mismatch.log; } > results/thd_mismatch.log

# start-up from a supply that a soft-starting regulator ramps over 100 us, at the four locked
# corners; the output common mode is judged against 0.375 of the supply at each strobe, which at
# fast still rises for 18 us after 1.08 V
RAMP_JOBS ?= 4
ramp: netlist layout
	rm -rf build/ramp build/ramp.stamp
	@mkdir -p build/ramp results
	$(STAMP) > build/ramp.stamp
	printf '%s\n' tt slow fast fast_low | \
	xargs -P $(RAMP_JOBS) -n 1 sh -c 'signoff sim -j 1 signoff/hokfilt.toml startup --corner $$0 --at ramp_us=100 --samples 0 \
	  --out build/ramp/$$0 > build/ramp/$$0.log 2>&1 || echo "$$0: signoff sim exited $$?" >> build/ramp/$$0.log'
	{ cat build/ramp.stamp; echo "row,where,value,unit,netlist"; \
	  for file in build/ramp/*/spec/values.csv; do tail -n +2 $$file; done; } > results/ramp.csv
	{ cat build/ramp.stamp; cat build/ramp/*.log | grep -E '^row|^startup|exited'; } > results/ramp.log

clean:
	rm -rf build
