# lissom-slew: make lane [CORNER=tt], make driver RATE=10G|5G EN=xxxxx, make check
CORNER ?= tt
RATE ?= 10G
EN ?=
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: lane driver check test signoff logic deps codes channel-plot clean

deps: build/.deps
build/.deps:
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

logic: deps
	bash tools/build_logic.sh

lane: logic
	signoff sim signoff/lane.toml lane --corner $(CORNER)

driver: logic
	$(PYTHON) benches/driver.py --corner $(CORNER) $(if $(RATE),--rate $(RATE)) $(if $(EN),--en $(EN))

codes: logic
	$(PYTHON) benches/driver.py --corner tt --sweep

channel-plot: deps
	$(PYTHON) channel/plot.py doc/channel.png

test: deps
	$(PYTHON) -m pytest -q tests

signoff: logic
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

check: test signoff

clean:
	rm -rf build
