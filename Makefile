CONFIG  := signoff/duiramp.toml
LONG    := sweeps/duiramp_long.toml
CORNER  ?= typ
PYTHON  ?= python3
BENCHES := detector_delay detector_noise calibration calibration_second calibration_slow_speed cmfb_step source_ramp source_shared bias_op array_lsb \
           quantizer_decide cmfb_unit bootstrap_track phase_timing ramp_timing cosim_logic

.PHONY: all rtl unit signoff test modulator_fast modulator_slow speed_change c1_settling trim_drift crossings mismatch_sweep layout merged layout-images $(BENCHES) \
        logic_bench logic_reset logic_flow model_fast model_slow model_records delay_plot

all: rtl

# RTL FOR CO-SIMULATION
rtl: build/rtl/overshoot_calibration.vvp

build/rtl/overshoot_calibration.vvp: rtl/overshoot_calibration.sv rtl/code_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# CALIBRATION LOGIC
# Each target prints its own figures for the signoff run (signoff/duiramp.toml). The tool logs go to
# build/ so that nothing but the figures reaches the output.
LOGIC_RTL := rtl/overshoot_calibration.sv rtl/code_search.sv

logic_bench: build/logic_bench/obj/calibration_tb
	build/logic_bench/obj/calibration_tb +verilator+quiet

build/logic_bench/obj/calibration_tb: benches/logic/calibration_tb.sv $(LOGIC_RTL)
	mkdir -p build/logic_bench
	verilator --binary --timing --build-jobs 2 -Wno-ZERODLY --top-module calibration_tb -Mdir build/logic_bench/obj \
		-o calibration_tb $^ > build/logic_bench/build.log 2>&1 || { cat build/logic_bench/build.log >&2; exit 1; }

logic_reset: build/logic_reset/reset_tb.vvp
	vvp -n $<

build/logic_reset/reset_tb.vvp: benches/logic/reset_tb.sv $(LOGIC_RTL)
	mkdir -p build/logic_reset
	iverilog -g2012 -o $@ $^

# Routed at the fast speed's clock through the stock flow, about three CPU minutes on two threads
logic_flow:
	$(PYTHON) -m duiramp.logic_flow

# LAYOUT OF THE FIRST INTEGRATOR'S CORE
DRAWN   := crossing_detector charge_source_p charge_source_n correction_array
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE)

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/draw_cells.py
	$(KLAYOUT) layout/draw_cells.py build/layout $*

# Magic's extraction (signoff extract on the cell's own configuration) with each device's fingers
# merged back into its PCells: the netlist that signoff/duiramp.toml simulates.
merged: $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds layout/merge_fingers.py
	signoff extract signoff/$*.toml $*
	mkdir -p build/merged
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice build/layout/$*.pcells $@

layout-images: layout
	for cell in $(DRAWN); do $(KLAYOUT) layout/render.py build/layout/$$cell.gds doc/layout_$$cell.png; done

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

# Each drawn cell's own configuration (DRC, LVS, extraction and its block row), then the modulator's.
signoff: rtl layout merged
	status=0; for config in $(DRAWN:%=signoff/%.toml) $(CONFIG); do signoff run $$config || status=1; done; exit $$status

test: unit signoff

# ONE BENCH AT ONE CORNER
$(BENCHES): rtl merged
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Whole-modulator runs alone, without the time limits of CI (about an hour of CPU each).
modulator_fast modulator_slow: rtl merged
	signoff sim $(LONG) $@ --corner $(CORNER) --samples 0 --out build/signoff/long_$@

# A change from the slow to the fast speed from a full-scale state (design review cases 4 and 12),
# about an hour and a half of CPU
speed_change: rtl merged
	signoff sim $(LONG) $@ --corner $(CORNER) --samples 0 --out build/signoff/speed_change/$(CORNER)

# C1's settling at the fall of p2e near full scale (finding D8), at the slow corner unless CORNER is given
c1_settling: CORNER = slow
c1_settling: rtl merged
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out build/signoff/c1_settling

# A trim found cold and read back hot: the calibration bench at the slow corner at TRIM_FOUND, then
# its settled code forced into benches/calibration_forced.sp at TRIM_READ. The code is taken from
# the first run's printed figures, and a run that printed none stops the target.
TRIM_FOUND ?= -40
TRIM_READ  ?= 85

trim_drift: rtl merged
	mkdir -p build/trim_drift
	signoff sim $(CONFIG) calibration --corner slow --at temp=$(TRIM_FOUND) --samples 0 --out build/signoff/trim_drift_found \
		> build/trim_drift/found.txt; status=$$?; cat build/trim_drift/found.txt; exit $$status
	code=$$(sed -n 's/.*[ :]code=\([0-9][0-9.]*\).*/\1/p' build/trim_drift/found.txt | head -n 1); \
	test -n "$$code" || { echo "trim_drift: the calibration run printed no code" >&2; exit 1; }; \
	signoff sim $(CONFIG) calibration_forced --corner slow --at temp=$(TRIM_READ) --at code1=$$code \
		--out build/signoff/trim_drift_read

# Each block's shortest bench and the calibration bench at the four crossings of the ranges
# (design review case 3). One run at a time by default, as the machine's cores are shared.
CROSSINGS       := slow_cold,slow_hot,fast_cold,fast_hot
CROSSING_BENCHES := source_ramp bias_op array_lsb quantizer_decide cmfb_unit bootstrap_track phase_timing ramp_timing \
                    cosim_logic detector_delay calibration
JOBS            ?= 1

crossings: rtl merged
	signoff sim sweeps/duiramp_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out build/signoff/crossings

# Three fixed-seed mismatch samples at every corner of modulator_fast and the calibration bench,
# about nine CPU hours.
mismatch_sweep: rtl merged
	signoff sim $(LONG) modulator_fast calibration --corner typ,slow,fast --samples 3 --out build/signoff/mismatch_sweep

# THE MODEL
# model_fast and model_slow run the block decks and the model at one corner. model_records draws
# doc/plots/model_sndr_level.png (SNDR from -60 to 0 dBFS), doc/plots/model_spectrum.png (-6 dBFS)
# and doc/plots/model_calibration.png (code against clock of both integrators) with
# duiramp/model_records.py, from the parameters.json that those runs wrote at typical.
MODEL_RUNS := build/signoff/model_records

model_fast model_slow: rtl merged
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out $(MODEL_RUNS)_$@

model_records: CORNER = typ
model_records: model_fast model_slow
	$(PYTHON) -m duiramp.model_records --fast $(MODEL_RUNS)_model_fast/spec/model_fast/typ/parameters.json \
		--slow $(MODEL_RUNS)_model_slow/spec/model_slow/typ/parameters.json --out doc/plots

# The detector delay against the x slope at the three corners, from model_fast's block decks
DELAY_RUNS := build/signoff/delay_corners
delay_plot: rtl merged
	signoff sim $(CONFIG) model_fast --corner typ,slow,fast --out $(DELAY_RUNS)
	$(PYTHON) -m duiramp.delay_plot $(foreach corner,typ slow fast,$(corner)=$(DELAY_RUNS)/spec/model_fast/$(corner)/parameters.json) \
		--out doc/plots/detector_delay_corners.png --title "extracted detector, model_fast block deck"
