PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps ctrl states test unit signoff clean

all: deps ctrl states

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# sequencer mapped to sg13g2 cells, as SPICE
ctrl: build/meishift_ctrl.sp

build/meishift_ctrl.sp: rtl/meishift_ctrl.sv syn/map.ys syn/map.sh syn/json2spice.py
	sh syn/map.sh

# main job: 16 states at typical, table and plot
states:
	$(PYTHON) benches/states.py

test: deps ctrl unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: ctrl
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

clean:
	rm -rf build
