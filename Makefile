# Chotra: simulation and sign-off

CONFIG := signoff/chotra.toml
BENCHES := dcreg noise psrr linestep loadstep loop startup startup_off iq bgloop bgstart model

.PHONY: sim unit gds osdi signoff test headroom crossings mismatch vbp-noise curves budget ncen-toggle light-load $(addprefix sim-,$(BENCHES))

# main benches at tt, one at a time
sim: $(addprefix sim-,$(BENCHES))

$(addprefix sim-,$(BENCHES)): sim-%: osdi
	signoff sim $(CONFIG) $* --corner tt

# layout of the core: the three leaves first, since the core places them
LAYOUTS := erramp rcfilter summer core

gds:
	@mkdir -p build/gds
	for block in $(LAYOUTS); do python3 layout/$$block.py || exit 1; done

# the Verilog-A model, which every simulation of the sign-off loads
osdi: build/model/chotra.osdi

build/model/chotra.osdi: model/chotra.va
	@mkdir -p build/model
	openvaf $< -o $@

unit:
	python3 -m pytest -q tests

# Recorded runs, too long or too specific for CI (benches/records.toml)
RECORDS := benches/records.toml
CROSSINGS := ff_hot_low fs_hot_low sf_hot_low sf_cold_low fs_cold_low ss_hot_high ff_cold_high
CROSSING_BENCHES := dcreg psrr loop linestep bgstart
comma := ,
space := $(empty) $(empty)

# DU tail headroom at the 1.59 V trough; reads device parameters, so schematic only
headroom: gds osdi
	for corner in tt ss_cold ss_hot; do \
	  signoff sim $(RECORDS) headroom --corner $$corner --schematic --out build/records/headroom_$$corner || exit 1; done

crossings: gds osdi
	@mkdir -p build/records
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(RECORDS) $$bench --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 \
	    --out build/records/crossings/$$bench; \
	done > build/records/crossings.log 2>&1

mismatch: gds osdi
	@mkdir -p build/records
	signoff sim $(RECORDS) dcreg --corner tt --samples 300 --out build/records/mismatch_dcreg > build/records/mismatch_dcreg.log 2>&1
	signoff sim $(RECORDS) noise --corner tt --samples 300 --at iload=1e-4 --out build/records/mismatch_noise > build/records/mismatch_noise.log 2>&1
	python3 -m measure.stats build/records/mismatch_dcreg/spec/values.csv --row vout_min_mc min --row vout_max_mc max
	python3 -m measure.stats build/records/mismatch_noise/spec/values.csv --row nc_cut_mc min

# the noise bench on a copy of the project whose bandgap has no VBP capacitor
vbp-noise: gds osdi
	rm -rf build/records/no_vbp_cap && mkdir -p build/records/no_vbp_cap
	git ls-files | tar cf - -T - | tar xf - -C build/records/no_vbp_cap
	sed -i '/^XCbp /d' build/records/no_vbp_cap/ip/bandgap.spice
	cd build/records/no_vbp_cap && $(MAKE) gds osdi >/dev/null && \
	  signoff sim signoff/chotra.toml noise --corner tt --samples 0
	signoff sim signoff/chotra.toml noise --corner tt --samples 0 --out build/records/with_vbp_cap

# Datasheet curves: the model at every corner, then the transistor benches at their worst corners
CURVES_LABEL ?= signoff sim, $(shell date -u +%F)

curves: gds osdi
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_hot --out build/curves/model
	signoff sim $(CONFIG) startup --corner tt,ss_hot --at iload=5e-3 --out build/curves/benches/startup
	signoff sim $(CONFIG) startup_off --corner tt,ss_hot --at iload=1e-4 --out build/curves/benches/startup_off
	signoff sim $(CONFIG) linestep --corner ff_hot --at iload=5e-3 --out build/curves/benches/linestep
	signoff sim $(CONFIG) loadstep --corner ss_hot --out build/curves/benches/loadstep
	python3 doc/curves.py --model-dir build/curves/model --bench-dir build/curves/benches --out doc --run-label "$(CURVES_LABEL)"

# Review cases L3 and L4: NCEN toggled while regulating, and loads below 0.1 mA (doc/ncen_toggle.rst, doc/light_load.rst)
LOCKED_CORNERS := tt ss_cold ss_hot ff_hot

ncen-toggle: gds osdi
	for corner in $(LOCKED_CORNERS); do \
	  signoff sim $(RECORDS) ncen_toggle --corner $$corner --at iload=1e-4,5e-3 --out build/records/ncen_toggle/$$corner || exit 1; done

light-load: gds osdi
	for corner in $(LOCKED_CORNERS); do \
	  signoff sim $(RECORDS) light_load --corner $$corner --out build/records/light_load/$$corner || exit 1; done

# NCEN-on output noise by block at tt; the extracted core is split by its surviving net names
budget: gds osdi
	signoff sim $(CONFIG) noise --corner tt --samples 0 --out build/records/budget
	for load in 0.0001 0.005; do \
	  run=build/records/budget/spec/noise/tt_iload_$$load; \
	  python3 -m measure.budget --noise $$run/noise_on.txt --rc-ac $$run/rc_transfer.txt --rc-ohms 16e6 --temp-c 27 \
	    --netlist $$run/cells.spice --subckt chotra_core --block bandgap=xdut.xbg --block du1=xdut.xcore:xdu1_ \
	    --block du2=xdut.xcore:xdu2_ --block summer=xdut.xcore:xsum_ --block output=xdut.xout || exit 1; \
	done

# SIGNOFF OPEN passes only while every failing item is in signoff/pending
CONFIGS := chotra core

signoff: gds osdi
	@echo "Pending items (signoff/pending):"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending
	@for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml > build/signoff.$$config.log 2>&1; status=$$?; cat build/signoff.$$config.log; \
	  verdict=$$(tail -n 1 build/signoff.$$config.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "sign-off verdict of $$config: $$verdict (exit $$status)"; exit 1 ;; esac; \
	done

test: unit signoff
