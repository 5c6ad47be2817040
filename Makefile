PYTHON ?= python3
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps ctrl model flow extract merged states centre test unit signoff clean mismatch crossed crossed-function layout layout-png trim-map wideband trim-stats

all: deps ctrl states

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# sequencer mapped to sg13g2 cells, as SPICE
ctrl: build/meishift_ctrl.sp

build/meishift_ctrl.sp: rtl/meishift_ctrl.sv syn/map.ys syn/map.sh syn/json2spice.py
	sh syn/map.sh

# sequencer through the stock OpenROAD flow, two cores, about 2 minutes
flow:
	sh flow/run.sh build/flow

# Verilog-A bit models, compiled for ngspice
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

model: $(MODELS)

build/model/%.osdi: model/%.va model/elements.vams
	@mkdir -p build/model
	openvaf $< -o $@

# drawn core (KLayout's Python) and its series track report
PYTHON_EXE ?= python3

layout:
	$(PYTHON_EXE) layout/meishift_core.py build/gds/meishift_core.gds build/meishift_core_tracks.csv

# picture of the drawn core for the datasheet
layout-png: layout
	klayout -zz -r layout/snapshot.py -rd gds=build/gds/meishift_core.gds -rd png=doc/meishift_core_layout.png

# extracted core, flat, with the schematic's port order
# An empty core_netlist drops the configuration's own extracted netlist, which
# is made from this one.
extract: layout
	signoff extract signoff/meishift_core.toml meishift_core -D core_netlist=

# the same with each switch's fingers merged, which the sign-off simulates
merged: extract
	$(PYTHON) -m meishift.merge_fingers build/extracted/meishift_core.spice build/extracted/meishift_core_merged.spice

# inductors re-solved against the extracted core at the five corners (about 3 minutes)
centre: extract
	$(PYTHON) -m meishift.centre build/extracted/meishift_core.spice \
	  --solve l22_1,l22_2,l180_port,l180_hp,l180_lp,l90_port,l90_hp,l90_lp,l45_1,l45_2

# main job: 16 states of the extracted core at tt and ss_cold, tables and plots
states: merged model
	$(PYTHON) benches/states.py

# unit tests and the sign-off build run side by side under make -j
test: deps ctrl unit signoff

# wall, user and system seconds of each run go to build/NAME.cost
unit: deps model extract
	@mkdir -p build; TIMEFORMAT="%R %U %S"; \
	{ time $(PYTHON) -m pytest -q tests 2>&3; } 3>&2 2> build/unit.cost

# every configuration at once, each into its own log, printed when all are done
signoff: deps ctrl model merged flow
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( TIMEFORMAT="%R %U %S"; time signoff run $$config > build/$$name.signoff.log 2>&1 ) 2> build/$$name.cost & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

clean:
	rm -rf build

# RECORDS OUTSIDE CI
# Each target runs every simulation and writes its summary before it exits,
# so a missed row is recorded and still fails the target.
CROSSINGS := ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot,ff_1v14_hot,ss_1v26_cold
RECORD_JOBS ?= 3

mismatch: ctrl model merged
	@status=0; \
	for corner in tt ss_hot; do \
	  signoff sim signoff/meishift.toml rf --corner $$corner --samples 30 -j $(RECORD_JOBS) \
	    --out build/mismatch/$$corner || status=1; \
	done; \
	$(PYTHON) benches/run_summary.py mismatch --samples 30 build/mismatch/tt build/mismatch/ss_hot \
	  > build/mismatch/summary.txt || status=1; \
	cat build/mismatch/summary.txt; exit $$status

crossed: ctrl model merged
	@status=0; \
	signoff sim crossed/crossed.toml rfsw midbias rf model --corner $(CROSSINGS) --samples 0 -j $(RECORD_JOBS) \
	  --out build/crossed/benches || status=1; \
	$(PYTHON) benches/run_summary.py crossed --corners $(CROSSINGS) build/crossed/benches \
	  > build/crossed/benches.txt || status=1; \
	cat build/crossed/benches.txt; exit $$status

# about 15 CPU-minutes a crossing
crossed-function: ctrl model merged
	@status=0; \
	signoff sim crossed/crossed.toml function --corner $(CROSSINGS) --samples 0 -j $(RECORD_JOBS) \
	  --out build/crossed/function || status=1; \
	$(PYTHON) benches/run_summary.py crossed --corners $(CROSSINGS) build/crossed/function \
	  > build/crossed/function.txt || status=1; \
	cat build/crossed/function.txt; exit $$status

# trim map of the nominal part on the model at every corner (about 5 minutes)
trim-map: extract model
	@mkdir -p build/records
	$(PYTHON) benches/records.py trim-map | tee build/records/trim_map.txt

# phase and loss from 14 to 20 GHz on the model (about 3 minutes)
wideband: extract model
	@mkdir -p build/records
	$(PYTHON) benches/records.py wideband | tee build/records/wideband.txt

# trim codes of 30 mismatch samples at tt, chosen on the model and by the
# transistors' own table (about 2.5 CPU-minutes a sample)
trim-stats: ctrl model merged
	@status=0; \
	signoff sim signoff/meishift.toml rf --corner tt --samples 30 -j $(RECORD_JOBS) \
	  --out build/records/trim_stats || status=1; \
	$(PYTHON) benches/records.py trim-stats build/records/trim_stats \
	  > build/records/trim_stats.txt || status=1; \
	cat build/records/trim_stats.txt; exit $$status

