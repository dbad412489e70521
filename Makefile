PYTHON := build/venv/bin/python
BENCHES := system linearity noise tempco compliance startup restart iq loop

.PHONY: all typical test unit signoff crossings track fs-split flow model-records datasheet tables sizing rtl stimulus gds core venv clean

all: typical

typical: venv tables rtl stimulus gds
	signoff sim signoff/alec.toml $(BENCHES) --corner typical --samples 0

test: unit signoff

unit: venv tables rtl stimulus
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each into its own log, printed in turn when all have ended
signoff: venv tables rtl stimulus gds
	status=0; pids=""; logs=""; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		log=build/signoff-$$(basename $$config .toml).log; \
		signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; logs="$$logs $$log"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in $$logs; do cat $$log; done; exit $$status

# corner crossings outside CI; the table records misses too
crossings: venv tables rtl stimulus gds
	signoff run crossings/alec_crossings.toml --only spec -j 4 || true
	$(PYTHON) -m alec.crossings crossings/alec_crossings.toml build/signoff/alec_crossings/spec/values.csv \
		doc/crossings.rst --report build/signoff/alec_crossings/report.json --run "make crossings on commit $$(git rev-parse --short HEAD)"

# middle temperature settings at the corners of CI, and the rising settings at the crossings, outside CI;
# the table records misses too
track: venv tables rtl stimulus gds
	signoff run track/alec_track.toml --only spec -j 4 || true
	$(PYTHON) -m alec.crossings track/alec_track.toml build/signoff/alec_track/spec/values.csv \
		doc/track.rst --report build/signoff/alec_track/report.json --title "Temperature setting records" --target track \
		--run "make track on commit $$(git rev-parse --short HEAD)"

# share of each block's devices in the mismatch spread of full scale, outside CI
# (signoff sim takes 0 or at least 2 samples; only sample 1's deck is used; the flat setting is set
# by hand, because the only sampled compliance row is that of the top setting)
FS_SPLIT_JOBS ?= 4

fs-split: venv tables rtl stimulus gds
	signoff sim signoff/alec.toml compliance --corner typical --samples 2 --at tc=0 -j 2 --out build/fs_split/base
	$(PYTHON) -m alec.fs_split build/fs_split/base/spec/compliance/typical_tc_0.0_sample_1 \
		--spiceinit build/fs_split/base/spice/.spiceinit --seeds 30 --jobs $(FS_SPLIT_JOBS) --out build/fs_split/runs \
		--table doc/fs_split.rst --run "make fs-split on commit $$(git rev-parse --short HEAD)"

# decoder through the stock OpenROAD flow; signoff runs the same script as its flow bench
flow:
	flow/run.sh build/flow

# datasheet table and curves from the last whole signoff run in build/signoff and the last make track;
# RUN and TRACK_RUN name those runs, for example RUN=".ci/run on a clean clone of commit 1234567"
datasheet: venv stimulus
	@test -n "$(RUN)" || { echo "error: set RUN to the run that made build/signoff" >&2; exit 1; }
	@test -n "$(TRACK_RUN)" || { echo "error: set TRACK_RUN to the run that made build/signoff/alec_track" >&2; exit 1; }
	$(PYTHON) -m alec.datasheet --config signoff/alec.toml --values build/signoff/alec/spec/values.csv \
		--config signoff/alec_sinks.toml --values build/signoff/alec_sinks/spec/values.csv \
		--config signoff/alec_core.toml --values build/signoff/alec_core/spec/values.csv \
		--config signoff/alec_bias.toml --values build/signoff/alec_bias/spec/values.csv \
		--drawn signoff/alec_sinks.toml --drawn signoff/alec_core.toml --drawn signoff/alec_bias.toml --run "$(RUN)" \
		--settings build/signoff/alec 0,3 "$(RUN)" --settings build/signoff/alec_track 1,2 "$(TRACK_RUN)" doc/datasheet.rst
	$(PYTHON) -m alec.plots build/signoff/alec doc/plots --track build/signoff/alec_track

# long model draws at each corner and the INL spread against the linearity bench, outside CI;
# LINEARITY=no leaves out the 30-sample linearity run, which takes about 25 minutes on two cores
LINEARITY ?= yes
MODEL_CORNERS := typical slow_cold fast_hot

model-records: venv tables rtl stimulus gds
	rm -rf build/model_records
	for corner in $(MODEL_CORNERS); do \
		signoff sim signoff/alec.toml model --corner $$corner --samples 2 -j 2 --out build/model_records/$$corner || true; \
	done
	if [ "$(LINEARITY)" = yes ]; then \
		signoff sim signoff/alec.toml linearity --corner typical --samples 30 -j 2 --out build/model_records/linearity || true; \
	fi
	$(PYTHON) -m alec.model_records build/model_records $(if $(filter yes,$(LINEARITY)),--linearity build/model_records/linearity) \
		--table doc/model_records.rst --run "make model-records on commit $$(git rev-parse --short HEAD)"

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

tables: build/gmid/.done

build/gmid/.done: alec/gmid.py alec/kit.py | venv
	$(PYTHON) -m alec.gmid --out build/gmid
	touch $@

sizing: tables
	$(PYTHON) -m alec.sizing

stimulus: build/benches/linearity_codes.txt

build/benches/linearity_codes.txt: alec/steps.py | venv
	$(PYTHON) -m alec.steps $@

gds: build/netlists/alec_sinks.spice build/netlists/alec_core.spice build/gds/alec_bias.gds

build/gds/alec_sinks.gds: layout/alec_sinks.py layout/drawing.py alec/placement.py | venv
	$(PYTHON) layout/alec_sinks.py

# the array's netlist for the benches of signoff/alec.toml, without its dummy units (alec/netlist.py)
build/netlists/alec_sinks.spice: build/gds/alec_sinks.gds spice/alec_sinks.sp alec/netlist.py | venv
	mkdir -p build/netlists
	signoff extract signoff/alec_sinks.toml alec_sinks
	$(PYTHON) -m alec.netlist build/extracted/alec_sinks.spice $@

build/gds/alec_bias.gds: layout/alec_bias.py layout/drawing.py spice/alec_bias.sp | venv
	$(PYTHON) layout/alec_bias.py

build/netlists/alec_core.spice: layout/alec_core.py layout/drawing.py spice/alec_core.sp alec/netlist.py | venv
	$(MAKE) core

# the drawn core and the netlist that the benches simulate (alec/netlist.py); the planted faults in
# the core remake both with this target
core:
	$(PYTHON) layout/alec_core.py
	mkdir -p build/netlists
	sed '/^extracted = /d' signoff/alec_core.toml > build/netlists/magic.toml
	signoff extract build/netlists/magic.toml alec_core
	$(PYTHON) -m alec.netlist build/extracted/alec_core.spice build/netlists/alec_core.spice

rtl: build/rtl/alec_decoder_cosim.vvp

build/rtl/alec_decoder_cosim.vvp: rtl/alec_decoder.sv benches/alec_decoder_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ benches/alec_decoder_cosim.sv rtl/alec_decoder.sv

clean:
	rm -rf build
