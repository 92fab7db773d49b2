# lissom-slew: make lane [CORNER=tt] [TEMP=-20] [RATE=5G], make driver RATE=10G|5G EN=xxxxx, make logic, make check
CORNER ?= tt
TEMP ?=
RATE ?= 10G
EN ?=
BLOCK ?= bias
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: lane driver codes duty detector detector-phase model model-params logic logic-image
.PHONY: training-plot retime convergence block check test signoff deps channel-plot clean wake layout extraction stress flow

deps: build/.deps
build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# d_cosim image of the logic front, loaded by the transistor lane
logic-image: build/logic/logic_front.vvp
build/logic/logic_front.vvp: tools/build_logic.sh rtl/logic_front.sv rtl/lane_logic.sv rtl/lane_ctrl.sv rtl/ser2.sv
	bash tools/build_logic.sh

# Point runs: the bench at CORNER (and TEMP) alone, from a copy of the configuration in which it is
# renamed BENCH_point. Under its own name signoff sim would also run each row's own points (the -20 C
# twins) and judge one rate's figures by the other rate's rows. No row names the copy's bench, so the
# target exits with the bench's own code, and signoff run judges the rows.
POINT = $(CORNER)$(if $(TEMP),_temp_$(TEMP))
POINT_SIM = --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) -j 1

# A 5 Gb/s point simulates about twice the time of a 10 Gb/s one, so the lane bench gets 120 minutes.
lane: deps logic-image extraction
	$(PYTHON) tools/point_config.py lane --minutes 120 --out build/lane/lane.toml
	LANE_RATE=$(RATE) signoff sim build/lane/lane.toml lane_point $(POINT_SIM) --out build/lane/$(RATE)-$(POINT)

driver: deps extraction
	$(PYTHON) tools/point_config.py driver --out build/driver/driver.toml
	DRIVER_RATE=$(RATE) DRIVER_EN=$(EN) signoff sim build/driver/driver.toml driver_point $(POINT_SIM) \
	  --out build/driver/$(RATE)$(if $(EN),-$(EN))-$(POINT)

# on the drawn driver's configuration, so the sweep runs on the extraction
codes: deps extraction
	DRIVER_SWEEP=1 signoff sim signoff/driver.toml driver --corner tt --out build/codes

duty: deps extraction
	signoff sim signoff/lane.toml duty --corner ss

detector: deps extraction
	signoff sim signoff/lane.toml detector --corner tt

detector-phase: deps extraction
	DETECTOR_PHASE_SWEEP=1 signoff sim signoff/lane.toml detector --corner tt --samples 1

wake: deps extraction
	$(PYTHON) tools/point_config.py wake --out build/wake/wake.toml
	signoff sim build/wake/wake.toml wake_point $(POINT_SIM) --out build/wake/$(POINT)

model: deps extraction
	signoff sim signoff/lane.toml model --corner $(CORNER)

model-params: deps extraction
	MODEL_PARAMS_OUT=$(CURDIR)/tests/cases/model_params_tt.txt signoff sim signoff/lane.toml model --corner tt

# The retiming sweep costs 16 to 22 CPU minutes a point and no row names it, so it runs from a
# configuration of its own, the lane's with one more bench, and stays out of CI.
RETIME_CELLS = "cmos_mux4", "cmos_clock_gate", "level_shifter", "cml_mux4", "cml_mux2"
retime: deps
	@mkdir -p build/retime
	{ cat signoff/lane.toml; printf '\n[[bench]]\nname = "retime"\ncommand = "python3 benches/retime.py"\ncell = [%s]\nminutes = 30\n' '$(RETIME_CELLS)'; } > build/retime/retime.toml
	signoff sim build/retime/retime.toml retime --corner tt -j 1 --out build/retime/tt
	signoff sim build/retime/retime.toml retime --corner ss -j 1 --out build/retime/ss
	signoff sim build/retime/retime.toml retime --corner ss --at temp=-20 -j 1 --out build/retime/ss_cold
	signoff sim build/retime/retime.toml retime --corner ff -j 1 --out build/retime/ff

# The duty deck at ss, -20 C over 25.6 ns at both deck forms, each at its own solver and at the reference
# solver, each of the lane's two changes alone, and the model's skew runs at both solvers, from a
# configuration of its own (the lane's with one more bench). The reference runs take about 17 CPU
# minutes each, so this stays out of CI (doc/duty.rst, Convergence).
CONVERGENCE_RUNS = bench-bench bench-reference bench-lane lane-lane lane-reference bias-bench c5g-bench skew-bench
CONVERGENCE_CELLS = "bias", "clock_buffer", "cml_mux2", "driver", "duty_detector"
CONVERGENCE_CODE ?= 47
convergence: deps extraction
	@mkdir -p build/convergence
	{ cat signoff/lane.toml; printf '\n[[bench]]\nname = "convergence"\ncommand = "python3 benches/convergence.py"\ncell = [%s]\nminutes = 240\n' '$(CONVERGENCE_CELLS)'; } > build/convergence/convergence.toml
	@for run in $(CONVERGENCE_RUNS); do \
	  CONVERGENCE_CODE=$(CONVERGENCE_CODE) CONVERGENCE_FORM=$${run%-*} CONVERGENCE_SOLVER=$${run#*-} \
	    signoff sim build/convergence/convergence.toml convergence --corner ss --at temp=-20 -j 1 \
	    --out build/convergence/$$run > build/convergence/$$run.log 2>&1 & \
	done; status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	grep -h -e '^convergence' build/convergence/*.log; exit $$status

block:
	bash tools/blocksim.sh $(BLOCK) $(CORNER)

# logic: lane_logic through ORFS with its slack at both corners, and a picture of the routed block
flow: deps
	$(PYTHON) benches/flow.py --work build/flow
	klayout -zz -rd gds=build/flow/results/ihp-sg13g2/lane_logic/base/6_final.gds -rd png=doc/logic_layout.png \
	  -r layout/picture.py

# Device ratings in idle, wake and data at seven points, from a configuration of its own (the lane's
# with three crossings and the stress benches). It costs 16 to 39 CPU minutes and no row reads it,
# so it stays out of CI (doc/stress.rst).
stress: deps extraction
	bash tools/stress.sh

# logic: the self-checking bench around the model and the reset test
logic: deps
	$(PYTHON) benches/logic.py

training-plot: deps
	$(PYTHON) benches/logic.py --rundir build/logic_bench
	$(PYTHON) tools/plot_training.py build/logic_bench/training_trace.txt doc/training_trace.png

# drawn driver: the GDS under build/layout and a picture of it for the docs
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/driver.py
	klayout -zz -rd gds=build/layout/driver.gds -rd png=doc/driver_layout.png -r layout/picture.py

# Magic's extraction of the drawn driver, its MOS fingers joined into multi-finger devices, which
# every bench of the driver simulates (tools/reduce_extraction.py says why). signoff extract runs on a
# copy of the configuration without the extracted key, which names the file being made.
extraction: layout
	grep -v '^extracted' signoff/driver.toml > build/layout/magic.toml
	signoff extract build/layout/magic.toml driver
	$(PYTHON) tools/reduce_extraction.py build/extracted/driver.spice build/layout/driver_extracted.spice

channel-plot: deps
	$(PYTHON) channel/plot.py doc/channel.png

# doc/datasheet.rst and its eye and bathtub plots from a signoff run folder (SIGNOFF_BUILD, build/signoff by
# default) that SIGNOFF_RUN names, doc/runs/stress.csv and any doc/runs/lane_5g_*.txt
.PHONY: datasheet
datasheet: deps
	$(PYTHON) tools/datasheet.py --build "$(or $(SIGNOFF_BUILD),build/signoff)" --run "$(SIGNOFF_RUN)"

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps logic-image extraction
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
