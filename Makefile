# Chotra: simulation and sign-off

CONFIG := signoff/chotra.toml
BENCHES := dcreg noise psrr linestep loadstep loop startup startup_off iq bgloop bgstart

.PHONY: sim unit gds signoff test $(addprefix sim-,$(BENCHES))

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

# SIGNOFF OPEN passes only while every failing item is in signoff/pending
signoff:
	@mkdir -p build
	@echo "Pending items (signoff/pending):"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending
	signoff run $(CONFIG) > build/signoff.log 2>&1; status=$$?; cat build/signoff.log; \
	verdict=$$(tail -n 1 build/signoff.log); \
	case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0 ;; *) echo "sign-off verdict: $$verdict (exit $$status)"; exit 1 ;; esac

test: unit signoff
