KIT ?= sky130A
KITS = sky130A ihp-sg13g2
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= $(shell test -x .venv/bin/python && echo .venv/bin/python || echo python3)

.PHONY: all venv build build-all decks test rings rings-all margins pelgrom signoff study-clocked study-static study-faults study-closure cell-checks bench-cost clean

all: build-all

venv:
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e ".[test]"

build:
	$(PYTHON) -m nyatile.cells.build --kit $(KIT) --out build/$(KIT)

build-all:
	for kit in $(KITS); do $(MAKE) build KIT=$$kit || exit 1; done

# the committed sign-off decks of the comparator, which make build also writes into build/KIT
decks:
	$(PYTHON) -m nyatile.comparator.decks

rings: build
	$(PYTHON) -m nyatile.cells.ring_check build/$(KIT)

rings-all: build-all
	for kit in $(KITS); do $(PYTHON) -m nyatile.cells.ring_check build/$$kit || exit 1; done

margins: build-all
	$(PYTHON) -m nyatile.cells.rule_margins --kit ihp-sg13g2 build/ihp-sg13g2

test:
	$(PYTHON) -m pytest -q

# outside CI: twelve random accepted cells a kit (seed 20261224), their rings and the kits' DRC, 177 s of wall time at 858b060
draw-random:
	for kit in $(KITS); do $(PYTHON) -m nyatile.cells.random_draw --kit $$kit --out build/random/$$kit || exit 1; done
	for kit in $(KITS); do $(PYTHON) -m nyatile.cells.ring_check build/random/$$kit || exit 1; done
	for kit in $(KITS); do signoff run build/random/$$kit/random.toml --only drc || exit 1; done

# outside CI: the mismatch fit, about 46 s of wall time on three ngspice runs at a time
pelgrom:
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet -e '.[study]'
	for kit in $(KITS); do $(PYTHON) -m nyatile.comparator.study.mismatch.run --kit $$kit || exit 1; done
	$(PYTHON) -m nyatile.comparator.study.mismatch.run --plot doc/figures/pelgrom.png

signoff: build-all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# outside CI: the clocked preamp candidates, about 27 s of wall time on two ngspice runs at a time
study-clocked:
	for kit in $(KITS); do $(PYTHON) -m nyatile.comparator.study.clocked.run --kit $$kit || exit 1; done

# outside CI: the static preamp candidates on the schematic, about 14 minutes of wall time on two ngspice runs at a time (800 s at 96787a8)
study-static:
	for kit in $(KITS); do \
		$(PYTHON) -m nyatile.comparator.study.static.run --kit $$kit --candidate 1 || exit 1; \
		$(PYTHON) -m nyatile.comparator.study.static.run --kit $$kit --candidate 2 --quick || exit 1; \
	done
	$(PYTHON) -m nyatile.comparator.study.static.tables

# outside CI: the fault benches of the static study alone, from patched copies of the package, about 45 s of wall time
study-faults:
	for kit in $(KITS); do $(PYTHON) -m nyatile.comparator.study.static.run --kit $$kit --candidate 1 --faults || exit 1; done
	$(PYTHON) -m nyatile.comparator.study.static.tables

# outside CI: the comparator closure study on the schematic, each design with its clock, on six ngspice runs at a time,
# 2308 s of wall time at 1f3be63 from a clean tree for its first three designs; each ihp-sg13g2 attempt takes about
# 107 to 112 CPU minutes
study-closure:
	$(PYTHON) -m nyatile.comparator.study.closure.run --kit sky130A --design buffered --workers 6
	$(PYTHON) -m nyatile.comparator.study.closure.run --kit sky130A --design baseline --workers 6
	$(PYTHON) -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design baseline --workers 6
	$(PYTHON) -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design buffered --workers 6
	$(PYTHON) -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design bleed --workers 6
	$(PYTHON) -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design trimmed --workers 6
	$(PYTHON) -m nyatile.comparator.study.closure.run --kit ihp-sg13g2 --design ends --workers 6
	$(PYTHON) -m nyatile.comparator.study.closure.tables

# outside CI: the comparator cell's benches at tt against the hand time constant, a stepping run and tighter options
cell-checks: build-all
	for kit in $(KITS); do $(PYTHON) -m nyatile.comparator.study.cell_checks --kit $$kit || exit 1; done

# outside CI: CPU seconds of the comparator's sign-off benches on the schematic, for the CI budget
bench-cost: build-all
	$(PYTHON) -m nyatile.comparator.study.bench_cost

clean:
	rm -rf build
