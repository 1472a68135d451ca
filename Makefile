# Hilwatt

# Python packages go into a virtual environment, because a distribution's own Python refuses pip
VENV = build/venv
PYTHON = $(VENV)/bin/python
CONFIG = signoff/hilwatt.toml
SIM = signoff sim $(CONFIG)

.PHONY: setup test rf signoff match layout pictures crossings weak-margin review-r1 review-r6 review-r8 review-e2 review-e3 review-e7 resonance weak-wake bias-tempco model-curves wake-plot

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@test -d "$(PDK_ROOT)/sky130A" || { echo "setup: the sky130A kit is not under PDK_ROOT ('$(PDK_ROOT)')"; exit 1; }
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

rf: setup layout
	$(SIM) rf --corner tt --at prf_dbm=-10 --at rload=33000 --at iload=0

signoff: setup layout
	signoff run $(CONFIG)

MATCH_JOBS ?= 3

match: build/layout/rect_stage.mag
	signoff extract signoff/rect_stage.toml rect_stage
	$(PYTHON) benches/tune_match.py build/extracted/rect_stage.spice --jobs $(MATCH_JOBS)

# Drawn blocks, written by their Magic scripts under build/layout
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN = rect_stage shunt lim_ota lim_div lim_clamp

layout: $(DRAWN:%=build/layout/%.mag)

pictures: layout
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell; done
	$(PYTHON_EXE) layout/pictures.py $(DRAWN)

# Magic's log is kept beside the cell, since it holds the drawn well areas that the parents use
build/layout/%.mag: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/layout/$*.tcl </dev/null >$*.log 2>&1 || { cat $*.log; exit 1; }
	cat build/layout/$*.log

# Checks of the design review's methods, recorded in the design review (tt, one run folder each)
REVIEW = build/review
MINUS10 = --at prf_dbm=-10 --at rload=33000 --at iload=0
MINUS14 = --at prf_dbm=-14 --at rload=1e12 --at iload=3e-6
ZERO = --at prf_dbm=0 --at rload=1e12 --at iload=20e-6

review-r1: setup layout
	$(SIM) rf --corner tt $(MINUS10) -D rf_options=--rf-off --out $(REVIEW)/r1_off_m10 -j 1
	$(SIM) rf --corner tt $(MINUS14) -D rf_options=--rf-off --out $(REVIEW)/r1_off_m14 -j 1
	$(SIM) rf --corner tt $(MINUS10) -D rf_options=--start=1.0 --out $(REVIEW)/r1_start_m10_1.0 -j 1
	$(SIM) rf --corner tt $(MINUS10) -D rf_options=--start=1.1 --out $(REVIEW)/r1_start_m10_1.1 -j 1
	$(SIM) rf --corner tt $(ZERO) -D rf_options=--start=1.18 --out $(REVIEW)/r1_start_0_1.18 -j 1
	$(SIM) rf --corner tt $(ZERO) -D rf_options=--start=1.28 --out $(REVIEW)/r1_start_0_1.28 -j 1

review-r6: setup layout
	$(SIM) leak_op --corner tt --at temp=85 --out $(REVIEW)/r6_plain_op -j 1
	$(SIM) leak --corner tt --at temp=85 --out $(REVIEW)/r6_resolved -j 1

review-r8: setup layout
	$(SIM) wake --corner tt -D wake_options=--settle=20e-6 --out $(REVIEW)/r8_settle -j 1
	$(SIM) rf --corner tt $(ZERO) --out $(REVIEW)/r8_search -j 1

# Each block's shortest testbench at the crossings of the specification's ranges, once, outside CI
CROSSINGS = ss_hot ff_cold ss_lowrc ff_hot_low
SHORT = leak iq pg loop start limiter_dc limreg dropout

crossings: setup layout
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	    signoff sim benches/crossings.toml $(SHORT) --corner $$corner --samples 0 --out build/crossings/$$corner -j 2 \
	        | tee build/crossings/$$corner.txt; \
	done

# Checks of the third review's findings (one run folder each)
# Their points lie off the conditions of some rows (pce at -14 dBm, for example), where signoff sim
# reports a miss and exits 1, so make goes on to the next run and the printed figures are read.
WEAK = --at rload=1e12 --at iload=3e-6

review-e2: setup layout
	-$(SIM) rf --corner ss_cold --at prf_dbm=-14 $(WEAK) -D rf_options=--free=30e-6 --samples 0 --out $(REVIEW)/e2_free_ss_cold -j 1
	-$(SIM) rf --corner tt --at prf_dbm=-16 $(WEAK) --samples 0 --out $(REVIEW)/e2_tt_m16 -j 1
	-$(SIM) rf --corner ss_cold --at prf_dbm=-16 $(WEAK) --samples 0 --out $(REVIEW)/e2_ss_cold_m16 -j 1

review-e3: setup layout
	-$(SIM) rf --corner tt $(MINUS10) -D rf_options=--carrier=902e6 --samples 0 --out $(REVIEW)/e3_902 -j 1
	-$(SIM) rf --corner tt $(MINUS10) -D rf_options=--carrier=928e6 --samples 0 --out $(REVIEW)/e3_928 -j 1

# The weak catch on the macro: -14 dBm with 3 uA, the store rising from 1.15 V, 30 us at every corner
review-e7: setup layout
	$(SIM) limstep $(MINUS14) --samples 0 --out $(REVIEW)/e7_limstep -j 3

# Weak rows one to three decibels below their point, at every corner
weak-margin: setup layout
	for power in -15 -16 -17; do \
	    $(SIM) rf --at prf_dbm=$$power $(WEAK) --samples 0 --out build/weak/m$$power -j 3 || true; \
	done

# The chip's input impedance and the match's resonance at every corner (-10 dBm, 33 kohm)
resonance: setup layout
	$(SIM) rf $(MINUS10) -D rf_options=--impedance --samples 0 --out build/resonance -j 3

# Wake from an empty store at -14 dBm with 3 uA, 100 us at every corner (over an hour)
weak-wake: setup layout
	$(SIM) wake_record $(MINUS14) --samples 0 --out build/weak_wake -j 3

# Bias resistor's temperature coefficient at the extremes, once with scale 1 and once with the kit's
# coefficients (benches/tempco.toml). Wake runs alone, since it starts three simulations of its own.
# Every run is made before the target fails on a missed row.
TEMPCO = build/tempco
TEMPCO_SHORT = pg loop start
ALL_WAKES = --cases=empty,rest,sag0.1,sag0.5,sag0.9

bias-tempco: setup layout
	status=0; \
	$(SIM) $(TEMPCO_SHORT) dropout --corner ss_cold,ff_hot --samples 0 --out $(TEMPCO)/plain -j 2 || status=1; \
	$(SIM) wake --corner ss_cold,ff_hot --samples 0 --out $(TEMPCO)/plain_wake -j 1 -D pool=3 -D wake_options=$(ALL_WAKES) || status=1; \
	signoff sim benches/tempco.toml $(TEMPCO_SHORT) dropout_tc --corner ss_cold_tc,ff_hot_tc --samples 0 \
	    --out $(TEMPCO)/kit -j 2 || status=1; \
	signoff sim benches/tempco.toml wake_tc --corner ss_cold_tc,ff_hot_tc --at prf_dbm=0 --at iload=20e-6 --samples 0 \
	    --out $(TEMPCO)/kit_wake -j 1 -D pool=3 -D wake_options=$(ALL_WAKES) || status=1; \
	exit $$status

# Model parameters at every corner from the model testbench, then the datasheet's model curves and loss
# budget. Each corner's testbench runs two simulations at a time of its own.
model-curves: setup layout
	status=0; \
	$(SIM) model --corner tt,ss_cold,ff_hot --samples 0 --out build/model/all -j 3 -D pool=2 || status=1; \
	for corner in tt ss_cold ff_hot; do \
	    cp build/model/all/spec/model/$$corner/model_parameters.json doc/model/parameters_$$corner.json || status=1; \
	    cp build/model/all/spec/model/$$corner/model_record.json doc/model/record_$$corner.json || status=1; \
	done; \
	$(PYTHON) doc/plots/model_curves.py doc/model || status=1; \
	exit $$status

# Datasheet plots of the wake from an empty store at 0 dBm, 20 uA, at ss_cold and tt (10 to 20 minutes)
# The two corners run side by side, each testbench with three simulations of its own.
WAKE_PLOT = build/wakeplot
WAKE_CORNERS = ss_cold tt

wake-plot: setup layout
	status=0; pids=""; \
	for corner in $(WAKE_CORNERS); do \
	    $(SIM) wake --corner $$corner --at prf_dbm=0 --at iload=20e-6 --samples 0 --out $(WAKE_PLOT)/$$corner -j 1 -D pool=3 & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	exit $$status
	for corner in $(WAKE_CORNERS); do $(PYTHON) doc/plots/wake.py $(WAKE_PLOT)/$$corner || exit 1; done
