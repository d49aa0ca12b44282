# arkclockdiv build and checks
PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps rtl lint test unit rtl-test reset-test signoff loop loop-splits splits-table swaps logic \
	divider divider-splits divider-seeds divider-outside divider-ck-offset divider-drift \
	divider-offsets divider-reset-plant wire-load tap spur-dead-zone clean FORCE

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

# whole sign-off; its last line is the verdict. Every bench run starts at once, and the benches' ngspice
# runs share one run slot a core (ARKCLOCKDIV_RUN_SLOTS), the loop, divider and DCO benches' runs first, so the
# machine is never loaded past its cores and the longest bench is never kept waiting. The open items are
# printed first, the project's own rows (no colon) among them, which the sign-off itself does not print.
# The benches' CPU and wall time follow the verdict.
SIGNOFF_SLOTS ?= 32
RUN_SLOTS ?= $(shell nproc)
signoff: rtl
	@echo "Open items (signoff/pending):"; sed -e '/^#/d' -e '/^[[:space:]]*$$/d' signoff/pending
	@rm -rf build/run-slots
	@echo "signoff run -j $(SIGNOFF_SLOTS) signoff/arkclockdiv.toml ($(RUN_SLOTS) run slots)"; \
		ARKCLOCKDIV_RUN_SLOTS=$(RUN_SLOTS):$(abspath build/run-slots) signoff run -j $(SIGNOFF_SLOTS) \
		signoff/arkclockdiv.toml; status=$$?; \
		$(PYTHON) benches/cpu_sum.py || { test $$status -ne 0 || status=1; }; exit $$status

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

# Divider bench by hand, one log a corner and case in DIVIDER_DIR. The sign-off runs the four extreme
# splits with nominal devices and seeds 11 and 29 at each corner, which `divider` repeats.
DIVIDER_DIR ?= build/divider
DIVIDER_JOBS ?= 3
DIVIDER_SEEDS ?= seed3 seed5 seed7 seed13 seed17 seed19 seed23 seed31
DIVIDER_RUN = log=$(DIVIDER_DIR)/$$case-$$corner.log; mkdir -p $(DIVIDER_DIR); \
	SIGNOFF_CORNER=$$corner SIGNOFF_DIR=$(abspath $(DIVIDER_DIR))/$$case-$$corner $(PYTHON) benches/divider.py \
	$$arguments --jobs $(DIVIDER_JOBS) > $$log 2>&1 || echo "divider bench exit $$?" >> $$log; tail -n 7 $$log

divider: deps
	case=extremes; arguments=; for corner in tt ss ff; do $(DIVIDER_RUN); done

# every split, nominal and both seeds
divider-splits: deps
	case=splits; arguments=--every-split; for corner in tt ss ff; do $(DIVIDER_RUN); done

# the extreme splits with eight more seeds, the three corners at once on shared run slots
divider-seeds: DIVIDER_JOBS = $(RUN_SLOTS)
divider-seeds: deps
	@rm -rf build/divider-slots
	case=seeds; arguments="--samples $(DIVIDER_SEEDS)"; \
	export ARKCLOCKDIV_RUN_SLOTS=$(RUN_SLOTS):$(abspath build/divider-slots); \
	for corner in tt ss ff; do ( $(DIVIDER_RUN) ) & done; wait

# the case that must fail: ICHG one fine step past its window, at tt, 10 + 10, nominal devices
divider-outside: deps
	case=outside; arguments="--outside --split 10 10 --samples nominal"; corner=tt; $(DIVIDER_RUN)

# CK off the trim frequency by ALIGN's slew both ways, at ss, 10 + 10, nominal devices and both seeds
divider-ck-offset: deps
	case=ck-offset; arguments="--ck-offset --split 10 10"; corner=ss; $(DIVIDER_RUN)

# codes trimmed at tt with nominal devices, then the supply and the temperature moved until a count slips
divider-drift: deps
	case=drift; arguments="--drift --split 10 10"; corner=tt; $(DIVIDER_RUN)

# the trigger's trip levels moved by 3 sigma both ways at the 7 + 10 and 10 + 7 splits, at ss and ff
divider-offsets: deps
	case=offsets; arguments="--split 7 10 --split 10 7 --samples both_up both_down"; \
	for corner in ss ff; do $(DIVIDER_RUN); done

# every row's margin with the wire loads doubled, outside CI, into doc/wire-load-doubling.md. VALUES is
# spec/values.csv of this revision's sign-off run; without it the 1x runs are made too. JOBS counts benches
# at once; their ngspice runs share RUN_SLOTS run slots, as in the sign-off, so the machine is never loaded
# past them.
JOBS ?= 32
VALUES ?=
wire-load: deps rtl
	@rm -rf build/wire-load-slots
	ARKCLOCKDIV_RUN_SLOTS=$(RUN_SLOTS):$(abspath build/wire-load-slots) \
		$(PYTHON) benches/wire_load.py --jobs $(JOBS)$(if $(VALUES), --values $(VALUES))

# CKL tap's duty, its shift per sigma of threshold offset and its edges into the loop's CKL load, at one corner
tap: deps
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/tap.py

# the loop bench's spur figure on a scratch copy with the dead-zone set point of the design review (R18),
# recorded outside CI; the copy's figure must miss the spur row
DEAD_ZONE_DIR ?= build/spur-dead-zone
spur-dead-zone: deps
	rm -rf $(DEAD_ZONE_DIR) && mkdir -p $(DEAD_ZONE_DIR)/copy
	git ls-files -z | xargs -0 cp --parents -t $(DEAD_ZONE_DIR)/copy
	cd $(DEAD_ZONE_DIR)/copy && patch -s -p1 < tests/cases/rtl_dead_zone.patch && $(MAKE) -s rtl
	cd $(DEAD_ZONE_DIR)/copy && SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(abspath $(DEAD_ZONE_DIR))/run \
		$(PYTHON) benches/loop.py | tee $(abspath $(DEAD_ZONE_DIR))/$(CORNER).log

# the divider bench's reset case at ff, 7 + 10, nominal devices, on a scratch copy whose over-charge
# pull-down holds nothing in reset while the trigger is high (tests/cases/fdcc_reset_float.patch),
# recorded outside CI; the copy must count reset errors
RESET_PLANT_DIR ?= build/divider-reset-plant
divider-reset-plant: deps
	rm -rf $(RESET_PLANT_DIR) && mkdir -p $(RESET_PLANT_DIR)/copy
	git ls-files -z | xargs -0 cp --parents -t $(RESET_PLANT_DIR)/copy
	cd $(RESET_PLANT_DIR)/copy && patch -s -p1 < tests/cases/fdcc_reset_float.patch
	cd $(RESET_PLANT_DIR)/copy && SIGNOFF_CORNER=ff SIGNOFF_DIR=$(abspath $(RESET_PLANT_DIR))/run \
		$(PYTHON) benches/divider.py --split 7 10 --samples nominal --jobs 2 | tee $(abspath $(RESET_PLANT_DIR))/ff.log

# block-swap runs, recorded outside CI
swaps: deps rtl
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py --swaps

clean:
	rm -rf build
