#-------------------------------------------------------------------------------
# Makefile  abb_linear_lna build, simulation and checks
#-------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))
BENCHES := ac package package_stage rx wake mode margin iref trim model logic flow
KLAYOUT  = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout:$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech klayout -zz -t
LAYOUT  := layout/lna_core.py layout/trim_dac.py layout/draw.py

.PHONY: all gmid gds osdi cosim pictures sim touchstone power-corners test check mc crossings corners trim-corners sweep hold mc-trim mc-hold envelope spacing levels sweep-extracted model-corners mc-model model-samples trim-accuracy stress clean

#===============================================================================
# Build
#===============================================================================
all: gmid gds osdi cosim

gmid: build/gmid/sg13_lv_nmos_l130n_tt_27c.csv

build/gmid/sg13_lv_nmos_l130n_tt_27c.csv: lna/gmid.py
	$(PYTHON) -m lna.gmid --out build/gmid --plot doc/img/gmid.png

gds: build/gds/lna_core.gds

build/gds/lna_core.gds: $(LAYOUT)
	$(KLAYOUT) -r layout/lna_core.py

osdi: build/lna_gm.osdi

build/lna_gm.osdi: model/lna_gm.va
	@mkdir -p $(@D)
	openvaf $< -o $@

cosim: build/cosim/lna_ctrl_cosim.vvp

# the wrapper goes first, so that lna_ctrl takes its timescale
build/cosim/lna_ctrl_cosim.vvp: tb/lna_ctrl_cosim.sv rtl/lna_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s lna_ctrl_cosim -o $@ $^

# the committed picture of the layout
pictures: build/gds/lna_core.gds
	$(KLAYOUT) -r layout/lna_core.py -rd png=doc/img/layout.png

#===============================================================================
# Typical benches
#===============================================================================
sim: all
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/lna.toml $$bench --corner tt || exit 1; \
	done

#===============================================================================
# Touchstone views
#===============================================================================
# Each process runs at the code that its extracted trim record holds. The codes
# are read from the records at run time, because the records are renewed. A
# CODE_TT, CODE_SS or CODE_FF (CODE_TT_LP and so on for the low-power mode) given
# on the command line takes a record's place.
# the full mode's and the low-power mode's trimmed code in a trim record
best_code    = $(shell sed -n '/ lp=1/d; s/^trim .*, best_code=\([0-9]*\),.*/\1/p' $(1))
best_code_lp = $(shell sed -n '/ lp=1/!d; s/^trim .*, best_code=\([0-9]*\),.*/\1/p' $(1))

touchstone power-corners: VIEW =
touchstone power-corners: CODE_TT ?= $(call best_code,runs/trim_tt_extracted.log)
touchstone power-corners: CODE_SS ?= $(call best_code,runs/trim_ss_27c_extracted.log)
touchstone power-corners: CODE_FF ?= $(call best_code,runs/trim_ff_27c_extracted.log)
power-corners: CODE_TT_LP ?= $(call best_code_lp,runs/trim_tt_extracted.log)
power-corners: CODE_SS_LP ?= $(call best_code_lp,runs/trim_ss_27c_extracted.log)
power-corners: CODE_FF_LP ?= $(call best_code_lp,runs/trim_ff_27c_extracted.log)

TOUCHSTONE_tt = tt
TOUCHSTONE_ss = ss_hot,ss_cold
TOUCHSTONE_ff = ff_hot,ff_cold

# $(call touchstone_sim,PROCESS,CODE)
touchstone_sim = $(strip $(SIGNOFF) sim signoff/lna.toml touchstone $(VIEW) \
  --corner $(TOUCHSTONE_$(1)) --at code=$(2) -j $(JOBS) --out build/signoff/touchstone_$(1))

# $(call touchstone_run,PROCESS,CODE): the bench, then both files of each corner
define touchstone_run
@echo "$(2)" | grep -Eqx '[0-9]+' || { echo "make touchstone: no single code for $(1) in its trim record or on the command line"; exit 1; }
$(call touchstone_sim,$(1),$(2))
$(PYTHON) benches/touchstone_export.py build/signoff/touchstone_$(1) build/touchstone \
  "$(call touchstone_sim,$(1),$(2))"
endef

touchstone: all
	rm -rf build/touchstone
	$(call touchstone_run,tt,$(CODE_TT))
	$(call touchstone_run,ss,$(CODE_SS))
	$(call touchstone_run,ff,$(CODE_FF))
	$(PYTHON) benches/touchstone_check.py build/touchstone tt=build/signoff/touchstone_tt \
	  ss_hot=build/signoff/touchstone_ss ss_cold=build/signoff/touchstone_ss \
	  ff_hot=build/signoff/touchstone_ff ff_cold=build/signoff/touchstone_ff
	@mkdir -p doc/touchstone
	cp build/touchstone/lna_tt_ideal.s2p build/touchstone/lna_tt_package.s2p doc/touchstone/

# receive power at each process's held code and at code 31, in both modes
# $(call power_sim,PROCESS,MODE,CODE,SUFFIX)
power_sim = $(SIGNOFF) sim signoff/lna.toml power --corner $(TOUCHSTONE_$(1)) --at lp=$(2) \
  --at code=$(3) -j 2 --out build/signoff/power_$(1)$(4) | tee -a runs/power_corners.log

power-corners: all
	rm -f runs/power_corners.log
	$(call power_sim,tt,0,$(CODE_TT),)
	$(call power_sim,ss,0,$(CODE_SS),)
	$(call power_sim,ff,0,$(CODE_FF),)
	$(call power_sim,tt,1,$(CODE_TT_LP),_lp)
	$(call power_sim,ss,1,$(CODE_SS_LP),_lp)
	$(call power_sim,ff,1,$(CODE_FF_LP),_lp)
	! grep -E "exited with|runs failed|SIGNOFF ERROR" runs/power_corners.log

#===============================================================================
# Checks
#===============================================================================
test:
	$(PYTHON) -m pytest tests -q

check: all test
	$(PYTHON) layout/rules.py build/gds/lna_core.gds
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

#===============================================================================
# Design records, outside CI
#===============================================================================
# signoff sim exits 1 while any trim row goes unmeasured, as every code list
# leaves them, so a record fails on a failed run of the bench, or on a summary
# that never reached its last line, instead.
VIEW    ?= --schematic
TRIM     = $(SIGNOFF) sim signoff/lna.toml trim $(VIEW) -j 1
CORNERS  = tt,ss_hot,ss_cold,ff_hot,ff_cold
PROCESS ?= tt
SAMPLES ?= 3
JOBS    ?= 2

# trim point and own points of each process
POINT_tt = --corner tt
POINT_ss = --corner ss_hot --at temp=27 --at vdd=1.2
POINT_ff = --corner ff_hot --at temp=27 --at vdd=1.2
HOLD_tt  = --corner tt --at temp=-40,27,85
HOLD_ss  = --corner ss_hot,ss_cold
HOLD_ff  = --corner ff_hot,ff_cold

# the full receive mode alone, for the records that follow one code
FULL     = --at lp=0

# $(call record,NAME,OPTIONS): summary, then each run's own output
define record
$(TRIM) $(2) --out build/signoff/$(1) | tee runs/$(1).log
for log in build/signoff/$(1)/spec/trim/*/command.log; do \
  echo "== $$(basename $$(dirname $$log))"; cat $$log; \
done >> runs/$(1).log
grep -q "^Not a sign-off" runs/$(1).log
! grep -E "exited with|runs failed|SIGNOFF ERROR" runs/$(1).log
endef

corners:
	TRIM_CODE=0,31 $(call record,codes_corners,--corner $(CORNERS))

trim-corners:
	$(call record,trim_tt,$(POINT_tt))
	$(call record,trim_ss_27c,$(POINT_ss))
	$(call record,trim_ff_27c,$(POINT_ff))

sweep:
	TRIM_SWEEP=$(CURDIR)/runs/sweep_tt.csv $(call record,sweep_tt,$(POINT_tt))
	TRIM_SWEEP=$(CURDIR)/runs/sweep_ss_27c.csv $(call record,sweep_ss_27c,$(POINT_ss))
	TRIM_SWEEP=$(CURDIR)/runs/sweep_ff_27c.csv $(call record,sweep_ff_27c,$(POINT_ff))
	$(PYTHON) benches/sweep_plot.py code doc/img/iip3_code.png \
	  tt=runs/sweep_tt.csv ss=runs/sweep_ss_27c.csv ff=runs/sweep_ff_27c.csv

hold:
	@test -n "$(CODE)" || { echo "make hold CODE=N [PROCESS=tt|ss|ff]: the code found at 27 C"; exit 1; }
	TRIM_CODE=0,$(CODE) $(call record,hold_$(PROCESS),$(HOLD_$(PROCESS)))

mc-trim:
	$(call record,mc_trim_$(PROCESS),$(POINT_$(PROCESS)) --samples $(SAMPLES))

mc-hold:
	@test -n "$(CODES)" || { echo "make mc-hold CODES=1:N,2:N,3:N [PROCESS=tt|ss|ff]: each sample's code"; exit 1; }
	TRIM_CODE=0,$(CODES) $(call record,mc_hold_$(PROCESS),$(HOLD_$(PROCESS)) --samples $(SAMPLES))

envelope:
	@test -n "$(CODE_SS)" -a -n "$(CODE_FF)" || { echo "make envelope CODE_SS=N CODE_FF=N: the held codes"; exit 1; }
	TRIM_ENVELOPE=1 TRIM_CODE=$(CODE_SS) $(call record,envelope_ss_hot,--corner ss_hot)
	TRIM_ENVELOPE=1 TRIM_CODE=$(CODE_FF) $(call record,envelope_ff_hot_1v08,--corner ff_hot --at vdd=1.08)

spacing:
	@test -n "$(CODE)" || { echo "make spacing CODE=N: the code found at tt"; exit 1; }
	TRIM_SPACING_HZ=40e6 TRIM_CODE=0,$(CODE) $(call record,spacing_40mhz,--corner tt $(FULL))
	TRIM_SPACING_HZ=10e6 TRIM_CODE=0,$(CODE) $(call record,spacing_10mhz,--corner tt $(FULL))
	TRIM_SPACING_HZ=4e6 TRIM_CODE=0,$(CODE) $(call record,spacing_4mhz,--corner tt $(FULL))
	$(PYTHON) benches/sweep_plot.py spacing doc/img/iip3_spacing.png \
	  runs/spacing_40mhz.log runs/spacing_10mhz.log runs/spacing_4mhz.log

# extracted core from here on
.PHONY: sweep-extracted mc-model curves trim-corners-extracted
levels spacing trim-accuracy model-corners mc-model model-samples sweep-extracted trim-corners-extracted: VIEW =

# per-tone input powers of the two-tone and the one-tone sweeps
LEVEL_POWERS       = -40,-35,-30,-25,-20,-15,-10
COMPRESSION_POWERS = -40,-30,-20,-15,-12,-10,-8,-6,-4,-2,0

levels:
	@test -n "$(CODE)" || { echo "make levels CODE=N: the code found at tt"; exit 1; }
	TRIM_CODE=0,$(CODE) TRIM_POWERS=$(LEVEL_POWERS) $(call record,levels_tt,--corner tt $(FULL))
	TRIM_CODE=$(CODE) TRIM_TONES=1 TRIM_POWERS=$(COMPRESSION_POWERS) \
	  $(call record,compression_tt,--corner tt $(FULL))
	$(PYTHON) benches/sweep_plot.py levels doc/img/iip3_levels.png runs/levels_tt.log \
	  0,$(CODE) $(LEVEL_POWERS)
	$(PYTHON) benches/sweep_plot.py compression doc/img/compression.png runs/compression_tt.log \
	  $(CODE) $(COMPRESSION_POWERS)

# the trimmed code and its neighbours near the trim level, for the tester's level accuracy
ACCURACY_POWERS = -27,-26,-25,-24,-23
trim-accuracy:
	@test -n "$(CODE)" || { echo "make trim-accuracy CODE=N: the code found at tt"; exit 1; }
	TRIM_CODE=$$(($(CODE) - 1)),$(CODE),$$(($(CODE) + 1)) TRIM_POWERS=$(ACCURACY_POWERS) \
	  $(call record,trim_accuracy_tt,--corner tt $(FULL))

trim-corners-extracted:
	$(call record,trim_tt_extracted,$(POINT_tt))
	$(call record,trim_ss_27c_extracted,$(POINT_ss))
	$(call record,trim_ff_27c_extracted,$(POINT_ff))

# its own picture, because iip3_code.png holds the schematic's three processes
sweep-extracted:
	TRIM_SWEEP=$(CURDIR)/runs/sweep_tt_extracted.csv $(call record,sweep_tt_extracted,$(POINT_tt) $(FULL))
	$(PYTHON) benches/sweep_plot.py code doc/img/iip3_code_extracted.png "--view=tt, extracted core" \
	  transistors=runs/sweep_tt_extracted.csv model=runs/sweep_tt_extracted.csv:model_dbm

# S-parameters and NF of the ac bench's middle code, 16, in both receive modes
curves:
	$(SIGNOFF) sim signoff/lna.toml ac --corner tt -j 2 --out build/signoff/curves_ac
	$(PYTHON) benches/ac_plot.py build/signoff/curves_ac/spec/ac/tt 16 \
	  doc/img/sparameters.png doc/img/nf.png
	$(PYTHON) benches/ac_plot.py build/signoff/curves_ac/spec/ac/tt_lp_1 16 \
	  doc/img/sparameters_lp.png doc/img/nf_lp.png

# the model at ss_hot and ff_hot beside the transistors at the code that it holds
model-corners:
	$(SIGNOFF) sim signoff/lna.toml model --corner ss_hot,ff_hot --samples 0 $(FULL) -j 2 \
	  --out build/signoff/model_corners | tee runs/model_corners.log
	for corner in ss_hot ff_hot; do \
	  echo "== $$corner"; cat build/signoff/model_corners/spec/model/$$corner*/command.log; \
	done >> runs/model_corners.log
	TRIM_CODE=$$(sed -n 's/^best_code = //p' build/signoff/model_corners/spec/model/ss_hot*/command.log) \
	  $(call record,held_ss_hot_extracted,--corner ss_hot $(FULL))
	TRIM_CODE=$$(sed -n 's/^best_code = //p' build/signoff/model_corners/spec/model/ff_hot*/command.log) \
	  $(call record,held_ff_hot_extracted,--corner ff_hot $(FULL))

# the model bench with ten mismatch samples at the slow and fast hot corners
MODEL_SAMPLES = 10
model-samples:
	$(SIGNOFF) sim signoff/lna.toml model --corner ss_hot,ff_hot --samples $(MODEL_SAMPLES) -j $(JOBS) \
	  --out build/signoff/model_samples | tee runs/model_samples.log
	for log in build/signoff/model_samples/spec/model/*/command.log; do \
	  echo "== $$(basename $$(dirname $$log)): $$(grep -E '^(best_code|iip3_dbm) = ' $$log | tr '\n' ' ')"; \
	done >> runs/model_samples.log
	! grep -E "exited with|runs failed|SIGNOFF ERROR" runs/model_samples.log

# largest voltages across M1, M2 and M3 against input power, each process at its held code
STRESS_POWERS = -20,-15,-10,-9,-8,-7,-6,-5,-3,0,3,5
STRESS_POINTS = ff_cold:24 tt:10 ss_hot:5
stress:
	for point in $(STRESS_POINTS); do \
	  corner=$${point%%:*}; code=$${point##*:}; \
	  $(SIGNOFF) sim signoff/lna.toml stress --corner $$corner --at code=$$code \
	    --at pin_dbm=$(STRESS_POWERS) -j $(JOBS) --out build/signoff/stress_$$corner \
	    | tee build/signoff/stress_$$corner.log; \
	done

# the model bench with 30 mismatch samples at tt
mc-model:
	$(SIGNOFF) sim signoff/lna.toml model --corner tt --samples 30 -j $(JOBS) \
	  --out build/signoff/mc_model | tee runs/mc_model_tt.log
	for log in build/signoff/mc_model/spec/model/*/command.log; do \
	  echo "== $$(basename $$(dirname $$log)): $$(grep -E '^(best_code|iip3_dbm) = ' $$log | tr '\n' ' ')"; \
	done >> runs/mc_model_tt.log

# ac and rx with 30 mismatch samples at tt on the schematic, then the model bench
mc:
	$(SIGNOFF) sim signoff/lna.toml ac --schematic --corner tt --samples 30 -j 2 --out build/signoff/mc_ac
	$(SIGNOFF) sim signoff/lna.toml rx --schematic --corner tt --samples 30 -j 2 --out build/signoff/mc_rx
	$(PYTHON) benches/mc.py build/signoff/mc_ac build/signoff/mc_rx | tee runs/mc_tt.log
	$(MAKE) mc-model

# signoff sim judges the tt-only power row at the fast points too, so the rx runs
# there exit 1 without a failed simulation; read runs/crossings.md
crossings:
	@test -n "$(CROSSINGS)" || { echo "make crossings CROSSINGS=FILE: the configuration in runs/crossings.md"; exit 1; }
	for bench in ac rx wake margin; do \
	  $(SIGNOFF) sim signoff/lna.toml $$bench --schematic --corner ff_hot --at vdd=1.08 -j 1 --out build/signoff/crossings/$${bench}_ff_hot_1v08; \
	  $(SIGNOFF) sim signoff/lna.toml $$bench --schematic --corner ss_cold --at vdd=1.32 -j 1 --out build/signoff/crossings/$${bench}_ss_cold_1v32; \
	  $(SIGNOFF) sim $(CROSSINGS) $$bench --schematic --corner sf_hot,sf_cold,fs_hot,fs_cold -j 2 --out build/signoff/crossings/$${bench}_passives; \
	done

clean:
	rm -rf build
