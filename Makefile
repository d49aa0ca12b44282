# arkclockdiv build and checks
PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps rtl lint test unit rtl-test reset-test signoff loop loop-splits splits-table swaps logic clean FORCE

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

# every modulus end and both 17 splits at every corner, outside CI; run with make -j4 (two ngspice runs each)
SPLITS_DIR ?= build/loop-splits
SPLIT_CASES := 14-7-7 17-7-10 17-10-7 20-10-10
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
		$(PYTHON) benches/loop.py --modulus $$2 --split $$3 $$4 > $@ 2>&1 || echo "loop bench exit $$?" >> $@

# start-up logic around the plant model, every case, and the reset test
logic: deps
	$(PYTHON) benches/logic.py

# block-swap runs, recorded outside CI
swaps: deps rtl
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py --swaps

clean:
	rm -rf build
