# ============================================================================================
# Makefile: wakrect benches, layout, tests and recorded runs
# ============================================================================================

CONFIG    := signoff/wakrect.toml
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := records/crossings.toml
BENCH     ?= harvest
CORNER    ?= tt
PYTHON    ?= python3
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

# The trim, model and harvest benches and the tests need numpy and scipy: build/venv comes
# first on PATH.
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
VENV      := build/venv/requirements.txt
LAYOUTS   := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

# every target that simulates
SIM_NEEDS := $(LAYOUTS) $(VENV)

.PHONY: all harvest sim test pytest signoff pending clean venv layout layout-png \
        records crossings yield model-sweep plots xnr-threshold

all: harvest

# --- while designing ------------------------------------------------------------------------

harvest: $(SIM_NEEDS)
	signoff sim $(CONFIG) harvest --corner tt

sim: $(SIM_NEEDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# --- layout ---------------------------------------------------------------------------------

layout: $(LAYOUTS)

# Magic does not fail on a script error, so the rule checks that the GDS was written.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

layout-png: layout
	$(PYTHON_EXE) layout/layout_png.py build/layout/wak_active_diode.gds doc/wak_active_diode_layout.png

# --- what CI runs ---------------------------------------------------------------------------

pytest: $(VENV)
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole, all of them at once (the diode's is short and mostly
# serial, beside the macro's), each into its own log, printed in turn; the worst status is kept.
signoff: $(SIM_NEEDS)
	@mkdir -p build/ci; rm -f build/ci/*.log build/ci/*.rc
	@for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( signoff run $$c >build/ci/$$n.log 2>&1; echo $$? >build/ci/$$n.rc ) & \
	done; wait
	@rc=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat build/ci/$$n.log; r=$$(cat build/ci/$$n.rc 2>/dev/null); \
	  [ "$$r" = 0 ] || { [ -n "$$r" ] && rc=$$r || rc=1; }; done; exit $$rc

pending:
	@echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending

test:
	@rc=0; $(MAKE) --no-print-directory pytest || rc=1; \
	$(MAKE) --no-print-directory signoff || rc=1; \
	$(MAKE) --no-print-directory pending; exit $$rc

venv: $(VENV)

# The copy of requirements.txt marks an installed venv; .ci/run makes the venv itself, and
# pip then finds every package installed.
$(VENV): requirements.txt
	test -x build/venv/bin/python3 || python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	cp requirements.txt $@

clean:
	rm -rf build

# --- recorded runs outside CI ---------------------------------------------------------------

# Harvest with its preset moved by +/-100 mV; harvest at s = -3, where the loop's margin at
# 10 uA is least, at every corner; below the control's range, the harvest at 3 Vpp (from the
# preset, and settled for 60 cycles so that the cut state's efficiency prints), the start from
# 0 V at 3 Vpp for up to 60 cycles, and the hold-off's trip in 30 mismatch samples. The 400 Hz
# and 4.5 Vpp harvests and the 4.5 Vpp start are CI's rows.
# records/records.toml has the two benches and no rows, so each runs at the settings named.
RECORDS := records/records.toml
records: $(SIM_NEEDS)
	signoff sim $(RECORDS) harvest --corner tt --at dv0=0.1,-0.1 -j 2 --out build/records/preset
	signoff sim $(RECORDS) harvest --corner tt,ss_cold,ff_hot --at trim=-3 -j 3 \
	    --out build/records/harvest_s-3
	signoff sim $(RECORDS) harvest --corner tt,ss_cold,ff_hot --at vpp=3 -j 3 \
	    --out build/records/harvest_3vpp
	signoff sim $(RECORDS) harvest --corner tt,ss_cold,ff_hot --at vpp=3 --at nsettle=60 -j 3 \
	    --out build/records/harvest_3vpp_settled
	signoff sim $(RECORDS) startup --corner tt,ss_cold,ff_hot --at vpp=3 --at nmax=60 -j 3 \
	    --out build/records/startup_3vpp
	signoff sim records/hold_off.toml hold_off_trip --samples 30 -j 8 --out build/records/hold_off

# Each block's shortest bench at the crossings of the ranges (corners in records/crossings.toml,
# which extends the macro's configuration). switch_ron is the diode configuration's bench since
# its wires' resistance is extracted, so it is not among them.
crossings: $(SIM_NEEDS)
	@mkdir -p build/crossings
	signoff sim $(CROSSINGS) bias_start turn_off loop harvest startup trim --samples 0 -j 6 \
	    --corner ff_hot_low,ss_hot_low,ff_cold_high,ss_cold_rclow,ff_hot_rchigh \
	    --out build/crossings/runs 2>&1 | tee build/crossings/summary.txt

# Trim with the kick replica XNR's threshold moved by 3 sigma each way in both diodes (A_VT
# 8.2 mV um over W 2.25 / L 0.75 gives 6.3 mV), on a copy of the extracted diode.
XNR_SHIFT ?= -0.0189,0.0189
xnr-threshold: $(SIM_NEEDS)
	@mkdir -p build/records/xnr
	signoff extract $(CONFIG) wak_active_diode
	$(PYTHON) records/xnr_threshold.py build/extracted/wak_active_diode.spice \
	    build/records/xnr/wak_active_diode.spice
	signoff sim records/xnr_threshold.toml trim --corner ff_hot,ss_cold --at vdd=1.8,3.3 \
	    --at xnr_shift=$(XNR_SHIFT) --samples 0 -j 3 --out build/records/xnr/runs 2>&1 \
	    | tee build/records/xnr/summary.txt
	grep -H -E "^ *[em]_(test|use)_" build/records/xnr/runs/spec/trim/*/trim_ngspice.log \
	    >>build/records/xnr/summary.txt

# Trim yield: 300 mismatch samples at every corner and both supply ends (YIELD_SAMPLES).
YIELD_SAMPLES ?= 300
yield: $(SIM_NEEDS)
	@mkdir -p build/yield
	signoff sim $(CONFIG) trim --samples $(YIELD_SAMPLES) --at vdd=1.8,3.3 -j 8 \
	    --out build/yield/runs 2>&1 | tee build/yield/summary.txt

# The model against the transistors over load and amplitude: all of them at tt, a shorter set
# at ss_cold and ff_hot, and the bottom and top trim codes on the specification's bench at tt.
# Each run makes its own block runs and one harvest run.
SWEEP_LOADS   := 20000,35000,50000,95000,200000,500000,1000000
SWEEP_VPP     := 3,4.5,6,7.5,9
SWEEP_CORNERS := ss_cold,ff_hot
SWEEP_TRIMS   := -4,3
model-sweep: $(SIM_NEEDS)
	@mkdir -p build/model-sweep
	signoff sim $(CONFIG) model --corner tt --at rload=$(SWEEP_LOADS) --at vpp=$(SWEEP_VPP) \
	    -j 8 --out build/model-sweep/tt 2>&1 | tee build/model-sweep/tt.txt
	signoff sim $(CONFIG) model --corner $(SWEEP_CORNERS) --at rload=20000,95000,1000000 \
	    --at vpp=3,6,9 -j 8 --out build/model-sweep/corners 2>&1 | tee build/model-sweep/corners.txt
	signoff sim $(CONFIG) model --corner tt --at rload=95000 --at vpp=6 --at trim=$(SWEEP_TRIMS) \
	    -j 2 --out build/model-sweep/trim 2>&1 | tee build/model-sweep/trim.txt
	cat build/model-sweep/tt.txt build/model-sweep/corners.txt >build/model-sweep/summary.txt
	$(PYTHON) model/sweep_report.py build/model-sweep/summary.txt --trim build/model-sweep/trim.txt

# --- datasheet plots ------------------------------------------------------------------------

# The efficiency plots read the model sweep (make model-sweep) and the histogram the yield run
# (make yield); neither is rerun here. signoff sim exits 1 when any row of the bench is missed
# (the backflow and turn-off rows are), so its status is ignored and doc/plots.py checks that
# each run it reads printed its figures.
SWEEP      ?= build/model-sweep/summary.txt
YIELD_RUNS ?= build/yield/runs/spec/trim

plots: layout-png $(VENV)
	@test -s $(SWEEP) || { echo "plots: no model sweep $(SWEEP) (make model-sweep)"; exit 1; }
	@test -d $(YIELD_RUNS) || { echo "plots: no yield run $(YIELD_RUNS) (make yield)"; exit 1; }
	-signoff sim $(CONFIG) startup --corner tt,ss_cold,ff_hot -j 3 --out build/plots/startup
	-signoff sim $(CONFIG) harvest --corner tt -j 3 --out build/plots/harvest
	$(PYTHON) doc/plots.py --summary $(SWEEP) --yield-runs $(YIELD_RUNS) \
	    --startup build/plots/startup --harvest build/plots/harvest --out doc
