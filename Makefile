# arkclockdiv build and checks
PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps rtl lint test unit rtl-test reset-test signoff loop loop-splits splits-table swaps logic \
	divider divider-splits divider-offsets divider-drift wire-load tap clean FORCE

all: rtl

# Python packages the benches import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

rtl:
	$(MAKE) -C rtl all

lint:
	$(MAKE) -C rtl lint

unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	$(MAKE) -C rtl test

reset-test:
	$(MAKE) -C rtl reset

test: rtl lint unit rtl-test reset-test

# whole sign-off; its last line is the verdict
signoff: rtl
	signoff run signoff/arkclockdiv.toml

check: test signoff

# closed loop at one corner and modulus, printing its figures
MODULUS ?= 20
SPLIT ?= 10 10
loop: deps rtl
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py --modulus $(MODULUS) --split $(SPLIT)

# every modulus at every corner, one split each and both for 17, without the spur run, outside CI. Each
# bench runs up to three ngspice runs at once (two after its presets), so make -j1 keeps to three.
SPLITS_DIR ?= build/loop-splits
SPLIT_CASES := 14-7-7 15-8-7 16-8-8 17-7-10 17-10-7 18-9-9 19-10-9 20-10-10
SPLIT_LOGS := $(foreach corner,tt ss ff,$(foreach case,$(SPLIT_CASES),$(SPLITS_DIR)/$(corner)-$(case).log))

loop-splits: $(SPLIT_LOGS)
	$(PYTHON) benches/splits_table.py $(SPLITS_DIR)
	@unlocked="$$(grep -L '^locked = 1$$' $(SPLIT_LOGS))"; \
		test -z "$$unlocked" || { echo "not locked: $$unlocked"; exit 1; }

# the table of doc/loop-splits.md, from the logs of loop-splits
splits-table:
	$(PYTHON) benches/splits_table.py $(SPLITS_DIR)

$(SPLITS_DIR)/%.log: FORCE deps rtl
	@mkdir -p $(SPLITS_DIR)/$*
	@set -- $(subst -, ,$*); SIGNOFF_CORNER=$$1 SIGNOFF_DIR=$(abspath $(SPLITS_DIR))/$* \
		$(PYTHON) benches/loop.py --modulus $$2 --split $$3 $$4 --no-spur > $@ 2>&1 || echo "loop bench exit $$?" >> $@

# start-up logic around the plant model, every case, and the reset test
logic: deps
	$(PYTHON) benches/logic.py

# divider bench outside CI: the four extreme splits at every corner, nominal and both seeds, about 100 CPU
# minutes a corner, which would take the sign-off run past CI's time
DIVIDER_DIR ?= build/divider
DIVIDER_JOBS ?= 3
DIVIDER_LOGS := $(foreach corner,tt ss ff,$(DIVIDER_DIR)/extremes-$(corner).log)
divider: $(DIVIDER_LOGS)
	tail -n 6 $(DIVIDER_LOGS)

$(DIVIDER_DIR)/extremes-%.log: FORCE deps
	@mkdir -p $(DIVIDER_DIR)
	SIGNOFF_CORNER=$* SIGNOFF_DIR=$(abspath $(DIVIDER_DIR))/extremes-$* $(PYTHON) benches/divider.py \
		--jobs $(DIVIDER_JOBS) > $@ 2>&1 || echo "divider bench exit $$?" >> $@

# every split at every corner, nominal and both seeds
divider-splits: deps
	@mkdir -p $(DIVIDER_DIR)
	for corner in tt ss ff; do \
		SIGNOFF_CORNER=$$corner SIGNOFF_DIR=$(abspath $(DIVIDER_DIR))/splits-$$corner \
		$(PYTHON) benches/divider.py --every-split --jobs $(DIVIDER_JOBS) > $(DIVIDER_DIR)/splits-$$corner.log 2>&1 \
		|| echo "divider bench exit $$?" >> $(DIVIDER_DIR)/splits-$$corner.log; \
	done
	tail -n 6 $(DIVIDER_DIR)/splits-*.log

# the trigger's trip levels moved by 3 sigma both ways at the 7 + 10 and 10 + 7 splits, at ss and ff
OFFSET_LOGS := $(DIVIDER_DIR)/offsets-ss.log $(DIVIDER_DIR)/offsets-ff.log
divider-offsets: $(OFFSET_LOGS)
	tail -n 6 $(OFFSET_LOGS)

$(DIVIDER_DIR)/offsets-%.log: FORCE deps
	@mkdir -p $(DIVIDER_DIR)
	SIGNOFF_CORNER=$* SIGNOFF_DIR=$(abspath $(DIVIDER_DIR))/offsets-$* $(PYTHON) benches/divider.py \
		--split 7 10 --split 10 7 --samples both_up both_down --jobs $(DIVIDER_JOBS) > $@ 2>&1 \
		|| echo "divider bench exit $$?" >> $@

# codes trimmed at tt, then the supply and the temperature moved until a count slips
divider-drift: deps
	@mkdir -p $(DIVIDER_DIR)
	SIGNOFF_CORNER=tt SIGNOFF_DIR=$(abspath $(DIVIDER_DIR))/drift $(PYTHON) benches/divider.py --drift \
		--split 10 10 --samples nominal --jobs $(DIVIDER_JOBS) > $(DIVIDER_DIR)/drift.log 2>&1 \
		|| echo "divider bench exit $$?" >> $(DIVIDER_DIR)/drift.log
	tail -n 4 $(DIVIDER_DIR)/drift.log

# every row's margin with the wire loads doubled, outside CI, into doc/wire-load-doubling.md. VALUES is
# spec/values.csv of this revision's sign-off run; without it the 1x runs are made too. JOBS counts benches
# at once; the loop and TDC benches run three ngspice runs each, the DCO bench two.
JOBS ?= 2
VALUES ?=
wire-load: deps rtl
	$(PYTHON) benches/wire_load.py --jobs $(JOBS)$(if $(VALUES), --values $(VALUES))

# CKL tap's duty, its shift per sigma of threshold offset and its edges into the loop's CKL load, at one corner
tap: deps
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/tap.py

# block-swap runs, recorded outside CI
swaps: deps rtl
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py --swaps

clean:
	rm -rf build
