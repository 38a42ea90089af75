CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: test unit signoff tone dc offsets pending clean

# unit tests of the measurement code, then every sign-off configuration
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1; code=$$?; cat $$log; \
	  [ $$code -eq 0 ] || status=1; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# the whole modulator at one corner
tone:
	signoff sim signoff/mash.toml top_tone --corner $(CORNER)

dc:
	signoff sim signoff/mash.toml top_dc --corner $(CORNER) --samples 0 --at dcsign=1,-1

# DC error with 3-sigma offsets on OTA1 and the stage-2 comparators
offsets:
	signoff sim signoff/mash.toml top_dc_offsets --corner tt --at dcsign=1,-1

pending:
	@cat signoff/pending

clean:
	rm -rf build
