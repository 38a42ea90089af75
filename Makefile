CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: test unit signoff tone dc offsets crossings pending clean layout model plots spread levels

# unit tests of the measurement code, then every sign-off configuration
test: unit layout signoff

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

# drawn blocks, built from their Magic scripts
# Magic would draw over cells left from an earlier run, so the folder starts empty.
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/integrator1.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/integrator1.gds || { tail build/layout/magic.log; exit 1; }

# the whole modulator at one corner
tone:
	signoff sim signoff/mash.toml top_tone --corner $(CORNER)

dc:
	signoff sim signoff/mash.toml top_dc --corner $(CORNER) --samples 0 --at dcsign=1,-1

# the real-number model at one corner, with its block runs
model:
	signoff sim signoff/mash.toml model agreement --corner $(CORNER) --samples 0

# datasheet plots from the last sign-off run, after make levels (needs doc/requirements.txt)
plots:
	python3 doc/plots.py build/signoff/mash/spec doc

# SNDR against input level at the corners, on the model parameters of the last sign-off run
MODEL_RUNS ?= build/signoff/mash/spec/model
levels:
	@for corner in tt ss_cold ff_hot; do echo "$$corner:"; python3 -m meas.model --levels $(MODEL_RUNS)/$$corner || exit 1; done

# the model's own 512-cycle records of the top_tone tone over 16 noise seeds, on the parameters of the last sign-off run
TONE_RUNS ?= build/signoff/mash/spec/top_tone
spread:
	@for corner in tt ss_cold ff_hot; do echo "$$corner:"; python3 -m meas.replay --spread $(TONE_RUNS)/$$corner || exit 1; done

# DC error with 3-sigma offsets on OTA1 and the stage-2 comparators, OTA1's sigma from its own mismatch samples
OFFSET_RUNS ?= build/offsets
offsets:
	signoff sim signoff/mash.toml ota1_dc --corner tt --samples 8 --schematic -j 3 --out $(OFFSET_RUNS)/ota1_dc
	python3 -m meas.offsets $(OFFSET_RUNS)/ota1_dc
	shift=$$(python3 -m meas.offsets --shift $(OFFSET_RUNS)/ota1_dc) && \
	signoff sim signoff/mash.toml top_dc --corner tt --samples 0 --at dcsign=1,-1 --at offsets=1 \
	  --at ota1_offset=$$shift --schematic --out $(OFFSET_RUNS)/top_dc

# block benches at the crossings of the specification's ranges that the locked corners leave out
CROSSING_BENCHES := ota1_dc ota1_ac ota2_ac noise bias_start clockgen_block dacdrv_block quantizer1_block quantizer2_block
crossings:
	signoff sim crossings/mash_crossings.toml $(CROSSING_BENCHES) -j 3 --out build/crossings

pending:
	@cat signoff/pending

clean:
	rm -rf build
