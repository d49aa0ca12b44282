# arkclockdiv build and checks
PYTHON ?= python3
CORNER ?= tt

.PHONY: all rtl lint test unit rtl-test reset-test signoff loop loop-full swaps logic clean

all: rtl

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

# closed loop at one corner, printing its figures
loop: rtl
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py

# start-up logic around the plant model, every case, and the reset test
logic:
	$(PYTHON) benches/logic.py

# block-swap runs, recorded outside CI
swaps: rtl
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/loop.py --swaps

clean:
	rm -rf build
