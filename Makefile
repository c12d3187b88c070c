# Labon: build, the transistor loop at typical, and the sign-off run
JOBS ?= $(shell nproc)
SIGNOFF ?= signoff
PYTHON_EXE ?= python3

.PHONY: all layout meas meas-test model model-test loop loop-behav logic logic-test drive-fit-test logic-tables icp-table jitter-check jitter-corners jitter-plot ring-noise-test plots times test clean

all: meas model

meas:
	$(MAKE) -C meas all

meas-test:
	$(MAKE) -C meas test

# drawn blocks (build/layout/NAME.gds)
layout:
	$(PYTHON_EXE) layout/labon_ring.py build/layout/labon_ring.gds

# the loop model, with labon_ctrl Verilated from rtl/
model:
	$(MAKE) -C model all

model-test:
	$(MAKE) -C model test

# the main job: the whole transistor loop at typical (lock and power)
loop: meas model
	$(SIGNOFF) sim signoff/labon.toml loop --corner tt -j $(JOBS)

# the same loop closed on behavioural blocks (ideal parts; never a sign-off figure)
loop-behav: meas
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/loop/behavioural.sp > behavioural.log 2>&1
	build/meas/labon_measure lock build/behavioural/behavioural.txt --ref 'v(ref)' --fb 'v(fb)' \
	  --vco 'v(ck)' --n 14 --vth 0.9

# the logic bench outside sign-off, in a scratch folder under build
logic:
	mkdir -p build
	dir=$$(mktemp -d $(CURDIR)/build/logic.XXXXXX) && SIGNOFF_DIR=$$dir bash benches/logic/run.sh

# planted slips in copies must move the logic bench's figures
logic-test:
	bash benches/logic/test.sh

# the buffer drive table's fit (benches/drive_fit.py writes the tables in buf.sp and duty.sp)
drive-fit-test:
	python3 benches/drive_fit.py --test

# the logic bench's parameter files at tt, ss, ff and ff at 125 C, from the model bench's block
# decks (ngspice, six to ten CPU-minutes a corner); the files are committed under tests/cases/logic
logic-tables: model
	bash benches/logic/tables.sh

# the logic's pump code table (rtl/labon_icp_table.sv) from the model over those parameter files
icp-table: model
	bash model/icp_table.sh

# the jitter estimate at ss and ff, outside CI, where the row is not stated; each corner's log
# and run folder are kept under build/jitter, so the last sign-off run's folder stays as it was
jitter-corners: meas model
	mkdir -p build/jitter
	@status=0; for corner in ss ff; do \
	  LABON_JITTER=1 $(SIGNOFF) sim signoff/labon.toml model --corner $$corner --out build/jitter/$$corner \
	    > build/jitter/model_$$corner.log 2>&1 || status=1; \
	  grep -E '^(model tt|model ss|model ff)|jitter|ring_bias' build/jitter/model_$$corner.log; \
	done; exit $$status

# known answers for the ring noise measurement's analysis
ring-noise-test:
	bash benches/model/noise_ring_test.sh

# the free-running ring's accumulated jitter under seeded noise against its impulse-sensitivity
# estimate, at tt in a scratch folder under build (about 25 CPU-minutes with the model bench)
jitter-check: model
	bash benches/jitter_check.sh

# tuning curves and lock transient, from the last sign-off run
plots:
	python3 doc/plots/make_plots.py

# the jitter estimate's phase noise by source at its worst point, from the model bench's files
# at tt; JITTER_RUN names another folder holding params.txt and noise.txt
JITTER_RUN ?= build/signoff/labon/spec/model/tt
jitter-plot: model
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --user matplotlib
	mkdir -p build/jitter
	build/model/labon_model jitter $(JITTER_RUN)/params.txt $(JITTER_RUN)/noise.txt --spectrum build/jitter/spectrum_tt.txt
	python3 doc/plots/phase_noise.py build/jitter/spectrum_tt.txt doc/plots/phase_noise_tt.png

# wall time of each bench's runs in the last sign-off run
times:
	bash benches/run_times.sh build/signoff/labon

# every test: the measurement and model tests, then sign-off on each configuration
test: layout meas meas-test model model-test drive-fit-test ring-noise-test
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	echo "--- run times"; bash benches/run_times.sh build/signoff/labon || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
