# Chotra: simulation and sign-off

CONFIG := signoff/chotra.toml
BENCHES := dcreg noise psrr linestep loadstep loop startup startup_off iq bgloop bgstart

.PHONY: sim unit gds signoff test headroom crossings mismatch vbp-noise $(addprefix sim-,$(BENCHES))

# main benches at tt, one at a time
sim: $(addprefix sim-,$(BENCHES))

$(addprefix sim-,$(BENCHES)): sim-%:
	signoff sim $(CONFIG) $* --corner tt

# layout of the core: the three leaves first, since the core places them
LAYOUTS := erramp rcfilter summer core

gds:
	@mkdir -p build/gds
	for block in $(LAYOUTS); do python3 layout/$$block.py || exit 1; done

unit:
	python3 -m pytest -q tests

# Recorded runs, too long or too specific for CI (benches/records.toml)
RECORDS := benches/records.toml
CROSSINGS := ff_hot_low fs_hot_low sf_hot_low sf_cold_low fs_cold_low ss_hot_high ff_cold_high
CROSSING_BENCHES := dcreg psrr loop linestep bgstart
comma := ,
space := $(empty) $(empty)

# DU tail headroom at the 1.59 V trough; reads device parameters, so schematic only
headroom: gds
	for corner in tt ss_cold ss_hot; do \
	  signoff sim $(RECORDS) headroom --corner $$corner --schematic --out build/records/headroom_$$corner || exit 1; done

crossings: gds
	@mkdir -p build/records
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(RECORDS) $$bench --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 \
	    --out build/records/crossings/$$bench; \
	done > build/records/crossings.log 2>&1

mismatch: gds
	@mkdir -p build/records
	signoff sim $(RECORDS) dcreg --corner tt --samples 300 --out build/records/mismatch_dcreg > build/records/mismatch_dcreg.log 2>&1
	signoff sim $(RECORDS) noise --corner tt --samples 300 --at iload=1e-4 --out build/records/mismatch_noise > build/records/mismatch_noise.log 2>&1
	python3 -m measure.stats build/records/mismatch_dcreg/spec/values.csv --row vout_min_mc min --row vout_max_mc max
	python3 -m measure.stats build/records/mismatch_noise/spec/values.csv --row nc_cut_mc min

# the noise bench on a copy of the project whose bandgap has no VBP capacitor
vbp-noise: gds
	rm -rf build/records/no_vbp_cap && mkdir -p build/records/no_vbp_cap
	git ls-files | tar cf - -T - | tar xf - -C build/records/no_vbp_cap
	sed -i '/^XCbp /d' build/records/no_vbp_cap/ip/bandgap.spice
	cd build/records/no_vbp_cap && $(MAKE) gds >/dev/null && \
	  signoff sim signoff/chotra.toml noise --corner tt --samples 0
	signoff sim signoff/chotra.toml noise --corner tt --samples 0 --out build/records/with_vbp_cap

# SIGNOFF OPEN passes only while every failing item is in signoff/pending
CONFIGS := chotra core

signoff: gds
	@echo "Pending items (signoff/pending):"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending
	@for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml > build/signoff.$$config.log 2>&1; status=$$?; cat build/signoff.$$config.log; \
	  verdict=$$(tail -n 1 build/signoff.$$config.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "sign-off verdict of $$config: $$verdict (exit $$status)"; exit 1 ;; esac; \
	done

test: unit signoff
