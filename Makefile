SHELL := bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout extracted characterise plots test drift-mismatch crossings skews trim-skews range-change

all: characterise plots

# LAYOUT
# Each drawn block from its own script in layout/, from the kit's PCells, with
# the shared module layout/common.py. The GDS stays in build/.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

DRAWN := ptat_core ctat_core curvature_core sum_mirror startup output_stage trim_decode

# KLayout exits 0 after a script error, so each log and file is checked. The
# kit's PCell library writes a file of a fixed name in the temporary folder,
# and two KLayout runs at once (the builds of two planted faults) broke each
# other's, so each run has a temporary folder of its own.
layout:
	rm -rf build/layout && mkdir -p build/layout
	for cell in $(DRAWN); do \
	  mkdir -p build/layout/tmp/$$cell; \
	  TMPDIR=$$PWD/build/layout/tmp/$$cell $(KLAYOUT) -r layout/$$cell.py 2>&1 | tee build/layout/$$cell.log; \
	  ! grep -q "ERROR" build/layout/$$cell.log; \
	  test -s build/layout/$$cell.gds || { echo "missing build/layout/$$cell.gds" >&2; exit 1; }; \
	done

# Magic's extraction leaves every npn13G2 at the kit's selft=1. With HBT
# self-heating on, transients from a dead supply and some mismatch operating
# points of the extracted core ran for over 20 minutes, against 20 to 40 s
# with the schematic's selft=0. The netlists that are simulated get selft=0
# back, and signoff matches them against the schematic and Magic's
# capacitance before use. signoff extract reads each block's configuration
# without the extracted key, which names this target's output.
extracted: layout
	rm -rf build/extracted build/extracted_sim && mkdir -p build/extracted_sim
	for cell in $(DRAWN); do \
	  grep -v '^extracted = ' signoff/$$cell.toml > build/layout/$$cell.extract.toml; \
	  $(SIGNOFF) extract build/layout/$$cell.extract.toml $$cell; \
	  sed 's/ npn13g2 nx=1$$/& selft=0/' build/extracted/$$cell.spice > build/extracted_sim/$$cell.spice; \
	  test "$$(grep -c ' npn13g2 ' build/extracted/$$cell.spice)" = "$$(grep -c ' npn13g2 .* selft=0$$' build/extracted_sim/$$cell.spice)"; \
	done

# CHARACTERISATION
# The whole run of the IP at the five corners, with the error model. Its
# folders feed the plots and the datasheet's table (spec/values.csv).
characterise: extracted
	$(SIGNOFF) run signoff/kedbiasref.toml

plots: layout
	$(PYTHON) -m kedbiasref.plots build/signoff/kedbiasref doc/plots
	$(KLAYOUT) -rd cells="$(DRAWN)" -r layout/png.py 2>&1 | tee build/layout/png.log
	! grep -q "ERROR" build/layout/png.log

# TESTS AND SIGN-OFF
# The IP's configuration takes most of the time, so it runs beside the
# blocks' configurations, which run one after another: the blocks' layout
# checks and single-run faults leave a core free that the IP's runs take.
# The IP's output is printed when it ends. Every configuration must exit 0.
BLOCK_CONFIGS := $(filter-out signoff/kedbiasref.toml,$(CONFIGS))

test: extracted
	$(PYTHON) -m pytest -q tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	rm -rf build/test && mkdir -p build/test
	$(SIGNOFF) run signoff/kedbiasref.toml > build/test/kedbiasref.log 2>&1 & ip=$$!; \
	blocks=0; for config in $(BLOCK_CONFIGS); do $(SIGNOFF) run $$config || { blocks=1; break; }; done; \
	wait $$ip && ip=0 || ip=$$?; \
	cat build/test/kedbiasref.log; \
	echo "signoff/kedbiasref.toml exit $$ip"; test $$ip -eq 0 -a $$blocks -eq 0

# RECORDED RUNS
# Drift under fixed-seed mismatch, both ranges: 50 samples at typical and 100
# at res_slow_hbt_fast, where the skews leave the least margin.
drift-mismatch: extracted
	$(call drift_record,typ,50)
	$(call drift_record,res_slow_hbt_fast,100)

define drift_record
mkdir -p doc/records
$(SIGNOFF) sim signoff/kedbiasref.toml drift --corner $(1) --samples $(2) -j $(JOBS) \
  --out build/drift_mismatch_$(1) | tee build/drift_mismatch_$(1).log
{ echo "# make drift-mismatch on $$(git rev-parse --short HEAD): extracted $(DRAWN), wiring between blocks estimated, $(1) corner, 3.3 V, seeds 1 to $(2)"; \
  echo "# one instance of the IP runs both ranges, so the two columns of a seed are one draw"; \
  grep -h -e "mismatch:" -e "^row drift.*mismatch" build/drift_mismatch_$(1).log; \
  for run in build/drift_mismatch_$(1)/spec/drift/$(1)_*sample_*; do \
    echo "$${run##*_} $$(grep -h "_pct = " $$run/post.log | tr '\n' ' ')"; \
  done | sort -n; } > doc/records/drift_mismatch_$(1).txt
endef

# CORNERS OUTSIDE THE LOCKED FIVE
# Their configurations are generated into build/, because make test runs
# every configuration in signoff/. A run that misses a row exits 1 and is
# kept in the record, which holds what signoff printed: its row lines, with
# the worst case of each figure, and then every run's figures.
JOBS ?= 3
CORNERS_DIR ?= build/corners
CROSSINGS_OUT ?= build/crossings
SKEWS_OUT ?= build/skews
TRIM_SKEWS_OUT ?= build/trim_skews
CROSSINGS = $(shell $(PYTHON) -m kedbiasref.corners names crossings)
SKEWS = $(shell $(PYTHON) -m kedbiasref.corners names skews)

crossings: extracted
	$(PYTHON) -m kedbiasref.corners configs crossings $(CORNERS_DIR)
	rm -rf $(CROSSINGS_OUT) && mkdir -p $(CROSSINGS_OUT) doc/records
	for base in kedbiasref $(DRAWN); do \
	  benches=$$base; [ $$base = kedbiasref ] && benches="startup_enable function"; \
	  { $(SIGNOFF) sim $(CORNERS_DIR)/$${base}_crossings.toml $$benches \
	      --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out $(CROSSINGS_OUT)/$$base || [ $$? -eq 1 ]; } \
	    | tee $(CROSSINGS_OUT)/$$base.log; \
	done
	{ echo "# make crossings on $$(git rev-parse --short HEAD): each block's shortest bench once a case, 3.0 V, extracted $(DRAWN)"; \
	  echo "# slow: ss, wcs passives and HBT, -40 C; fast_hot_3v0: ff, bcs, 125 C"; \
	  echo "# ss_bcs_cold, ss_bcs_hot, ff_wcs_cold, ff_wcs_hot: MOS against passives and HBT, -40 and 125 C"; \
	  echo "# block benches sweep -40 to 125 C in the deck, so their cold and hot cases are the same run"; \
	  for base in kedbiasref $(DRAWN); do \
	    echo; echo "## $$base"; \
	    grep -h -e "^row " -e "^Not a sign-off" $(CROSSINGS_OUT)/$$base.log; \
	    grep -h -v -e "^row " -e "^Not a sign-off" $(CROSSINGS_OUT)/$$base.log; \
	  done; } > doc/records/crossings.txt

skews: extracted
	$(PYTHON) -m kedbiasref.corners configs skews $(CORNERS_DIR)
	rm -rf $(SKEWS_OUT) && mkdir -p $(SKEWS_OUT) doc/records
	{ $(SIGNOFF) sim $(CORNERS_DIR)/kedbiasref_skews.toml drift function \
	    --corner $(SKEWS) --samples 0 -j $(JOBS) --out $(SKEWS_OUT)/kedbiasref || [ $$? -eq 1 ]; } \
	  | tee $(SKEWS_OUT)/kedbiasref.log
	{ echo "# make skews on $$(git rev-parse --short HEAD): 3.3 V, 27 C, every MOS, rppd, MIM and npn13G2 skew, drift and function benches, extracted $(DRAWN)"; \
	  echo "# combination: MOS_rRPPD_cMIM_hHBT"; \
	  grep -h -e "^row " -e "^Not a sign-off" $(SKEWS_OUT)/kedbiasref.log; \
	  grep -h -v -e "^row " -e "^Not a sign-off" $(SKEWS_OUT)/kedbiasref.log; } > doc/records/skews.txt

# TRIM OVER THE SKEWS
# The trim search at every skew combination, then on 20 fixed-seed mismatch
# samples at typical and at both rppd sheet corners. Each sample is one run
# folder, whose post.log holds the search's figures.
TRIM_SAMPLED = typ,tt_rwcs_ctyp_htyp,tt_rbcs_ctyp_htyp

trim-skews: extracted
	$(PYTHON) -m kedbiasref.corners configs skews $(CORNERS_DIR)
	rm -rf $(TRIM_SKEWS_OUT) && mkdir -p $(TRIM_SKEWS_OUT) doc/records
	{ $(SIGNOFF) sim $(CORNERS_DIR)/kedbiasref_skews.toml trim_search \
	    --corner $(SKEWS) --samples 0 -j $(JOBS) --out $(TRIM_SKEWS_OUT)/skews || [ $$? -eq 1 ]; } \
	  | tee $(TRIM_SKEWS_OUT)/skews.log
	{ $(SIGNOFF) sim $(CORNERS_DIR)/kedbiasref_skews.toml trim_search \
	    --corner $(TRIM_SAMPLED) --samples 20 -j $(JOBS) --out $(TRIM_SKEWS_OUT)/samples || [ $$? -eq 1 ]; } \
	  | tee $(TRIM_SKEWS_OUT)/samples.log
	{ echo "# make trim-skews on $$(git rev-parse --short HEAD): trim search at 27 C, 3.3 V, low range, extracted $(DRAWN)"; \
	  echo "# skew combination: MOS_rRPPD_cMIM_hHBT; samples: seeds 1 to 20 at $(TRIM_SAMPLED)"; \
	  echo "# trim_code is the code nearest 10.00 uA and trim_error_pct its error"; \
	  echo; echo "## skews"; \
	  grep -h -e "^row " -e "^Not a sign-off" $(TRIM_SKEWS_OUT)/skews.log; \
	  grep -h -v -e "^row " -e "^Not a sign-off" $(TRIM_SKEWS_OUT)/skews.log; \
	  echo; echo "## mismatch samples"; \
	  grep -h -e "^row " -e "^Not a sign-off" -e "mismatch:" $(TRIM_SKEWS_OUT)/samples.log; \
	  for run in $(TRIM_SKEWS_OUT)/samples/spec/trim_search/*sample_*; do \
	    echo "$${run##*/} $$(grep -h "^trim_" $$run/post.log | tr '\n' ' ')"; \
	  done | sort -V; } > doc/records/trim_skews.txt

# RANGE CHANGE WHILE RUNNING
# The settling of IOUT to 1 % after RANGE rises and falls, at the five
# corners, for the datasheet. It has no row of its own.
range-change: extracted
	mkdir -p doc/records
	$(SIGNOFF) sim signoff/kedbiasref.toml range_change --corner typ,slow,fast,res_slow_hbt_fast,res_fast_hbt_slow \
	  --samples 0 -j $(JOBS) --out build/range_change | tee build/range_change.log
	{ echo "# make range-change on $$(git rev-parse --short HEAD): RANGE up at 40 us and down at 300 us, settling to 1 % of each settled value, extracted $(DRAWN)"; \
	  grep -h "^range_change " build/range_change.log; } > doc/records/range_change.txt
