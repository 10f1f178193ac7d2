# ----------------------------------------------------------------------------
# Makefile    Build and sign off the Cestor library
# ----------------------------------------------------------------------------

SHELL        := /bin/bash
.SHELLFLAGS  := -eo pipefail -c
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

PYTHON_BASE  ?= python3
VENV         := build/venv
PY           := $(VENV)/bin/python

CELLS        := AON_NOR FOOT_SLP FOOT_TRI CPFF_X1 CPFF_X2 CPLT_X1
TUB_CELLS    := CPFF_X1 CPFF_X2 CPLT_X1
GDS          := $(CELLS:%=build/gds/%.gds)
LEF          := $(CELLS:%=build/lef/%.lef)

# The timed cells and the corners of the specification
LIB_CELLS    := AON_NOR CPFF_X1 CPFF_X2 CPLT_X1
CORNERS      := tt ss
LIBS         := $(CORNERS:%=lib/cestor_%.lib)
LIBS_BUILT   := $(CORNERS:%=build/lib/cestor_%.lib)
NETLISTS     := $(LIB_CELLS:%=build/extracted/%.spice)
VERILOG      := $(LIB_CELLS:%=build/verilog/%.v)

.PHONY: all setup layout views lef-update liberty lib-update lib-check verilog-update tub-params \
        tub-params-update pulses pulses-update signoff standby standby-update write-ff test acceptance clean
.DELETE_ON_ERROR:

all: signoff

# ------------------------------------------------------------------ setup ---

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ----------------------------------------------------------------- layout ---

layout: $(GDS)

build/gds/%.gds: layout/%.py cdl/%.cdl cestor/*.py | setup
	@mkdir -p $(@D)
	$(PY) layout/$*.py $@

# ------------------------------------------------------------------ views ---

views: $(LEF) $(VERILOG)

# A tub slice abuts its own kind only aligned, so its LEF is a block.
build/lef/%.lef: build/gds/%.gds cdl/%.cdl cestor/lef.py
	$(PY) -m cestor.lef $(if $(filter $*,$(TUB_CELLS)),--block) $< cdl/$*.cdl $* $@

# Committed LEF is renewed by hand after a layout change.
lef-update: views
	cp $(LEF) lef/

# The Verilog models are written from the committed Liberty, whose typical
# corner gives the specify values.
build/verilog/%.v: $(LIBS) cestor/verilog.py | setup
	$(PY) -m cestor.verilog $(LIBS) --out $(@D) --cells $*

verilog-update: $(VERILOG)
	cp $(VERILOG) verilog/

# ---------------------------------------------------------------- tub diodes ---

# The standby bench reads the committed copy, which is renewed by hand after a
# layout change.
TUB_PARAMS   := build/standby/tubs.inc

tub-params: $(TUB_PARAMS)

$(TUB_PARAMS): $(TUB_CELLS:%=build/gds/%.gds) cestor/tub.py cestor/kit.py | setup
	@mkdir -p $(@D)
	$(PY) -m cestor.tub $@ $(TUB_CELLS:%=build/gds/%.gds)

tub-params-update: tub-params
	cp $(TUB_PARAMS) bench/standby_tubs.inc

# ---------------------------------------------------------------- pulses ---

# The column write bench reads the committed copy, which is renewed by hand
# after a change of the Liberty.
PULSES       := build/write_column/pulses.inc

pulses: $(PULSES)

$(PULSES): $(LIBS) cestor/pulses.py | setup
	$(PY) -m cestor.pulses $@ $(LIBS)

pulses-update: pulses
	cp $(PULSES) bench/write_column_pulses.inc

# -------------------------------------------------------------- liberty ---

# Both corners share one pool of ngspice processes, one for each core.
liberty: $(LIBS_BUILT)

$(LIBS_BUILT) &: $(NETLISTS) cestor/characterise/*.py spec/cestor.limits.toml | setup
	$(PY) -m cestor.characterise spec/cestor.limits.toml build/lib --corners $(CORNERS) --cells $(LIB_CELLS)

# Committed Liberty is renewed by hand after a change of a cell or of the
# characteriser, and the Verilog with it.
lib-update: liberty
	cp $(LIBS_BUILT) lib/
	$(MAKE) verilog-update

# signoff asks no Liberty of a block (row = false), so a tub slice left out
# of the committed Liberty is caught here.
lib-check: $(LIBS) | setup
	$(PY) -m cestor.characterise.present $(LIBS) --cells $(LIB_CELLS)

# ---------------------------------------------------------------- signoff ---

signoff: views tub-params pulses liberty lib-check
	signoff run signoff/cestor.toml

# Standby tables from the last signoff run; standby-update renews the page
# that doc/standby.rst includes.
standby: | setup
	$(PY) -m cestor.standby report --out build/standby/tables.rst

standby-update: standby
	cp build/standby/tables.rst doc/standby_tables.rst

# ------------------------------------------------------------- acceptance ---

ACCEPT       := build/acceptance
KIT_TECH     := $(PDK_ROOT)/$(PDK)/libs.tech
RUN_DRC      := $(PY) $(KIT_TECH)/klayout/tech/drc/run_drc.py --mp=1 --no_density
RUN_LVS      := $(PY) $(KIT_TECH)/klayout/tech/lvs/run_lvs.py --run_mode=deep
MAGIC        := magic -dnull -noconsole -rcfile $(KIT_TECH)/magic/ihp-sg13g2.magicrc cestor/tech/extract_devices.tcl
MARKERS       = echo "$(1): $$(grep -c '<item>' $(1)) markers"; (grep -o "<category>[^<]*</category>" $(1) || true) | sort | uniq -c

# Every kit DRC run holds one of two lanes (lock files) while it runs,
# whatever -j make was given, because the kit's extra-rule deck has crashed
# with seven runs at once. signoff is held to one tool at a time, so that it
# needs one lane too.
LANES        := build/lanes
LANE         := $(PY) cestor/tech/lane.py $(LANES) 2

# $(call DRC,folder,name,runs): kit DRC of folder/name.gds with top cell NAME,
# into a fresh run folder under runs, so that a crash leaves no report behind
# to be read. It prints its time and ends with the status of run_drc.py.
DRC           = rm -rf $(3)/$(2); SECONDS=0; \
                $(LANE) $(RUN_DRC) --path=$(1)/$(2).gds --topcell=$$(echo $(2) | tr a-z A-Z) \
                --run_dir=$(3)/$(2) > $(3)/$(2).out 2>&1 && code=0 || code=$$?; \
                echo "$(3)/$(2): kit DRC took $$SECONDS s"; (exit $$code)

# $(call EXTRACT,folder,name,runs): Magic device list of a flat layout
EXTRACT       = CESTOR_GDS=$(1)/$(2).gds CESTOR_TOP=$$(echo $(2) | tr a-z A-Z) CESTOR_OUT=$(3)/$(2) \
                $(MAGIC) < /dev/null > $(3)/$(2).log 2>&1

# The parts go to a sub-make with two jobs, the longest kit DRC runs first,
# so that both cores of CI stay busy. A failed part fails the stage once the
# others have ended.
ACCEPT_PARTS := footer-arrays tub-arrays accept-drc accept-signoff accept-lvs accept-magic accept-models

.PHONY: accept-models accept-drc accept-drc-arrays accept-drc-controls accept-drc-slice accept-lvs accept-signoff \
        accept-magic accept-controls tub-arrays footer-arrays

acceptance:
	$(MAKE) --no-print-directory --jobs=2 --keep-going --output-sync=target $(ACCEPT_PARTS)

build/gds/ISO_ACCEPT.gds: layout/ISO_ACCEPT.py cestor/*.py build/gds/FOOT_SLP.gds | setup
	@mkdir -p $(@D) $(ACCEPT)
	$(PY) layout/ISO_ACCEPT.py $@ $(ACCEPT) build/gds/FOOT_SLP.gds

accept-models:
	@mkdir -p $(ACCEPT)/ngspice
	cp $(KIT_TECH)/ngspice/.spiceinit $(ACCEPT)/ngspice/
	cd $(ACCEPT)/ngspice && OMP_NUM_THREADS=1 ngspice -b ../../../bench/body_effect.sp > body_effect.log
	grep -E '^(id|vth)_' $(ACCEPT)/ngspice/body_effect.log
	awk '$$1 == "vth_shift" { shift = $$3 } END { exit !(shift > 0) }' $(ACCEPT)/ngspice/body_effect.log

# run_drc.py exits 1 on any marker. The slice and the allowed arrays must be
# clean. Each control island must fail on the rules named for it.
accept-drc: accept-drc-arrays accept-drc-controls accept-drc-slice

accept-drc-arrays: build/gds/ISO_ACCEPT.gds
	@mkdir -p $(ACCEPT)/drc
	$(call DRC,$(ACCEPT),arrays,$(ACCEPT)/drc)
	$(PY) -m cestor.markers $(ACCEPT)/drc/arrays/arrays_ARRAYS_full.lyrdb $(ACCEPT)/arrays.islands.json

accept-drc-controls: build/gds/ISO_ACCEPT.gds
	@mkdir -p $(ACCEPT)/drc
	$(call DRC,$(ACCEPT),controls,$(ACCEPT)/drc) || true
	$(PY) -m cestor.markers $(ACCEPT)/drc/controls/controls_CONTROLS_full.lyrdb $(ACCEPT)/controls.islands.json \
	  --misses signoff/pending

accept-drc-slice: build/gds/ISO_ACCEPT.gds
	@mkdir -p $(ACCEPT)/drc
	$(call DRC,build/gds,ISO_ACCEPT,$(ACCEPT)/drc)

# run_lvs.py exits with 0 on a mismatch too, so its summary line is read.
accept-lvs: build/gds/ISO_ACCEPT.gds
	$(RUN_LVS) --layout=$< --netlist=cdl/ISO_ACCEPT.cdl --topcell=ISO_ACCEPT --run_dir=$(ACCEPT)/lvs > $(ACCEPT)/lvs.out 2>&1
	grep 'Comparison mode: PASS' $(ACCEPT)/lvs.out
	grep sg13_lv_nmos $(ACCEPT)/lvs/ISO_ACCEPT_extracted.cir | grep ' VBN sg13_lv_nmos'

# signoff extract removes its netlist when a match fails, so a copy is kept.
accept-signoff: build/gds/ISO_ACCEPT.gds
	$(PY) -m cestor.lef --block $< cdl/ISO_ACCEPT.cdl ISO_ACCEPT $(ACCEPT)/ISO_ACCEPT.lef
	signoff extract signoff/iso_accept.toml ISO_ACCEPT
	cp build/extracted/ISO_ACCEPT.spice $(ACCEPT)/ISO_ACCEPT.extracted.spice
	grep -E '^X.* sg13_lv_(nmos|pmos) ' $(ACCEPT)/ISO_ACCEPT.extracted.spice
	! grep -qi pnpmpa $(ACCEPT)/ISO_ACCEPT.extracted.spice
	$(LANE) signoff run signoff/iso_accept.toml -j 1 --only lvs,drc | tee $(ACCEPT)/signoff.out

# Every PMOS under the inverter rows must come back as sg13_lv_pmos.
accept-magic: build/gds/ISO_ACCEPT.gds
	@mkdir -p $(ACCEPT)/extract
	for gds in $(ACCEPT)/magic/*.gds; do \
	  name=$$(basename $$gds .gds); \
	  $(call EXTRACT,$(ACCEPT)/magic,$$name,$(ACCEPT)/extract); \
	  $(PY) -m cestor.devices $(ACCEPT)/extract/$$name/$${name^^}.spice --pmos $$(cat $(ACCEPT)/magic/$$name.pmos); \
	done

# Each control breaks the slice once and must be refused.
accept-controls: build/gds/ISO_ACCEPT.gds
	rm -rf $(ACCEPT)/controls/drc
	! $(LANE) $(RUN_DRC) --path=$(ACCEPT)/controls/ring_narrow.gds --topcell=ISO_ACCEPT \
	  --run_dir=$(ACCEPT)/controls/drc > $(ACCEPT)/controls/drc.out 2>&1
	$(call MARKERS,$(ACCEPT)/controls/drc/ring_narrow_ISO_ACCEPT_full.lyrdb)
	grep -q "'nmosi.c'" $(ACCEPT)/controls/drc/ring_narrow_ISO_ACCEPT_full.lyrdb
	grep -q "'nmosi.d'" $(ACCEPT)/controls/drc/ring_narrow_ISO_ACCEPT_full.lyrdb
	sed 's/ VGND VBN sg13_lv_nmos/ VGND VSS sg13_lv_nmos/' cdl/ISO_ACCEPT.cdl > $(ACCEPT)/controls/body_vss.cdl
	$(RUN_LVS) --layout=$< --netlist=$(ACCEPT)/controls/body_vss.cdl --topcell=ISO_ACCEPT \
	  --run_dir=$(ACCEPT)/controls/lvs > $(ACCEPT)/controls/lvs.out 2>&1
	grep 'Comparison mode: FAIL' $(ACCEPT)/controls/lvs.out
	sed 's#build/gds/{cell}#$(ACCEPT)/controls/band_exact/{cell}#' signoff/iso_accept.toml > $(ACCEPT)/controls/band_exact.toml
	! signoff extract $(ACCEPT)/controls/band_exact.toml ISO_ACCEPT > $(ACCEPT)/controls/band_exact.out 2>&1
	grep 'pnpmpa: 1 in the layout' $(ACCEPT)/controls/band_exact.out
	@mkdir -p $(ACCEPT)/extract
	for name in band_exact_inv_row tiehi_row; do \
	  $(call EXTRACT,$(ACCEPT)/magic_controls,$$name,$(ACCEPT)/extract); \
	  $(PY) -m cestor.devices $(ACCEPT)/extract/$$name/$${name^^}.spice --expect-pnp; \
	done

# ------------------------------------------------------------- tub arrays ---

# Each drawn tub slice meets the kit cells at every offset and itself across
# both rails, as ISO_ACCEPT does in its arrays. make tub-arrays
# TUB_DRAWN=ISO_ACCEPT runs the same steps on the acceptance slice.
TUB_DRAWN    := CPFF_X1 CPFF_X2 CPLT_X1
TUB_ARRAYS   := build/arrays

.PHONY: $(TUB_DRAWN:%=tub-arrays-%)

tub-arrays: $(TUB_DRAWN:%=tub-arrays-%)

# A kit DRC run that stops early logs no total run time and writes no full
# report, and either fails the target. Every step after the arrays are
# written is run, so that one pass shows all results, and the target fails at
# the end.
$(TUB_DRAWN:%=tub-arrays-%): tub-arrays-%: build/gds/%.gds cdl/%.cdl
	rm -rf $(TUB_ARRAYS)/$*
	$(PY) -m cestor.tub_arrays build/gds/$*.gds $* $(TUB_ARRAYS)/$*
	mkdir -p $(TUB_ARRAYS)/$*/drc $(TUB_ARRAYS)/$*/extract
	status=0; \
	folder=$(TUB_ARRAYS)/$*; \
	$(call DRC,$$folder,arrays,$$folder/drc) || true; \
	grep -q 'Total DRC Run time' $$folder/drc/arrays.out || { echo "$*: kit DRC did not finish" >&2; status=1; }; \
	$(PY) -m cestor.markers $$folder/drc/arrays/arrays_ARRAYS_full.lyrdb $$folder/arrays.islands.json || status=1; \
	for gds in $$folder/magic/*.gds; do \
	  name=$$(basename $$gds .gds); \
	  SECONDS=0; \
	  $(call EXTRACT,$$folder/magic,$$name,$$folder/extract) || status=1; \
	  echo "$*: Magic extraction of $$name took $$SECONDS s"; \
	  $(PY) -m cestor.devices $$folder/extract/$$name/$${name^^}.spice --pmos $$(cat $$folder/magic/$$name.pmos) || status=1; \
	done; \
	exit $$status

# ---------------------------------------------------------- footer arrays ---

# Each footer slice meets the kit cells, itself and the other footer at every
# site offset, across both rails and beside. The control island holds
# FOOT_SLP without its NWell strip, built from a patched copy of its source,
# and must fail NW.b.
FOOTER_ARRAYS := build/footer_arrays
FOOTER_COPY   := $(FOOTER_ARRAYS)/control
FOOTER_FAULT  := tests/faults/foot_slp_no_strip.patch

footer-arrays: build/gds/FOOT_SLP.gds build/gds/FOOT_TRI.gds $(FOOTER_FAULT)
	rm -rf $(FOOTER_ARRAYS)
	mkdir -p $(FOOTER_COPY)/layout $(FOOTER_COPY)/cdl $(FOOTER_ARRAYS)/drc
	cp layout/FOOT_SLP.py $(FOOTER_COPY)/layout/
	cp cdl/FOOT_SLP.cdl $(FOOTER_COPY)/cdl/
	patch -s -p1 -d $(FOOTER_COPY) < $(FOOTER_FAULT)
	$(PY) $(FOOTER_COPY)/layout/FOOT_SLP.py $(FOOTER_COPY)/FOOT_SLP.gds
	$(PY) -m cestor.footer_arrays layout $(FOOTER_ARRAYS) build/gds/FOOT_SLP.gds build/gds/FOOT_TRI.gds \
	  --control $(FOOTER_COPY)/FOOT_SLP.gds
	$(call DRC,$(FOOTER_ARRAYS),arrays,$(FOOTER_ARRAYS)/drc) || true
	grep -q 'Total DRC Run time' $(FOOTER_ARRAYS)/drc/arrays.out || { echo "footer arrays: kit DRC did not finish" >&2; exit 1; }
	$(PY) -m cestor.footer_arrays judge $(FOOTER_ARRAYS)/drc/arrays/arrays_ARRAYS_full.lyrdb \
	  $(FOOTER_ARRAYS)/arrays.islands.json

# ---------------------------------------------------------- CLK low sweep ---

# Each corner runs in its own ngspice process and folder, with a header of
# models, temperature, supply and the extracted cell in the style of signoff.
CLK_LOW         := build/study/clk_low
CLK_LOW_CORNERS := "ss 1.08 125 ss wcs" "tt 1.20 25 tt typ"

# Models, temperature and supply of the corner in $$1 to $$5 (name, VDD,
# temperature, process, passive corner), written to standard output
CORNER_HEADER = echo "* $$1, $$2 V, $$3 C"; \
	    for lib in MOSlv:mos_$$4 MOShv:mos_$$4 RES:res_$$5 CAP:cap_$$5 HBT:hbt_$$5 DIO:dio_$$4; do \
	      echo ".lib $(KIT_TECH)/ngspice/models/corner$${lib%%:*}.lib $${lib\#*:}"; \
	    done; \
	    echo ".temp $$3"; \
	    echo ".param vdd=$$2"

.PHONY: clk-low single-devices

clk-low: build/extracted/CPFF_X1.spice bench/clk_low_sweep.sp
	@mkdir -p $(CLK_LOW)
	status=0; \
	for corner in $(CLK_LOW_CORNERS); do \
	  set -- $$corner; \
	  folder=$(CLK_LOW)/$$1; \
	  rm -rf $$folder; mkdir -p $$folder; \
	  cp $(KIT_TECH)/ngspice/.spiceinit $$folder/; \
	  { $(call CORNER_HEADER); \
	    echo ".include $(CURDIR)/build/extracted/CPFF_X1.spice"; \
	  } > $$folder/header.sp; \
	  ( echo "corner $$1, commit $$(git rev-parse --short HEAD), $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	    cd $$folder && OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/bench/clk_low_sweep.sp 2>&1 \
	  ) > $(CLK_LOW)/$$1.log; \
	  grep -E '^(corner|clk_low|min_low_ns|rearm_ns|setup_errors) ' $(CLK_LOW)/$$1.log; \
	  awk '$$1 == "min_low_ns" && $$3 ~ /^[-+0-9.eE]+$$/ { low = $$3 + 0 } \
	    $$1 == "setup_errors" && $$3 ~ /^[-+0-9.eE]+$$/ { setup = $$3 + 0; seen = 1 } \
	    END { exit !(seen && setup == 0 && low > 0) }' $(CLK_LOW)/$$1.log || \
	    { echo "$$1: no passing low time or a failed setup write, see $(CLK_LOW)/$$1.log" >&2; status=1; }; \
	done; \
	exit $$status

# --------------------------------------------------------- single devices ---

# Gate and junction charge and gate current of 1 um devices, the constants
# of the second source of CPFF_X1's leakage and CLK energy
SINGLE := build/study/single_devices

single-devices: bench/single_devices.sp
	@mkdir -p $(SINGLE)
	for corner in $(CLK_LOW_CORNERS); do \
	  set -- $$corner; \
	  folder=$(SINGLE)/$$1; \
	  rm -rf $$folder; mkdir -p $$folder; \
	  cp $(KIT_TECH)/ngspice/.spiceinit $$folder/; \
	  { $(call CORNER_HEADER); } > $$folder/header.sp; \
	  ( cd $$folder && OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/bench/single_devices.sp 2>&1 ) > $(SINGLE)/$$1.log; \
	  echo "corner $$1"; grep -E '^(q[gd]_|lv[np][0-9]+_gate_pa)' $(SINGLE)/$$1.log; \
	done

# ---------------------------------------------------------- writes at ff ---

# signoff's corners are tt and ss, so the column write bench runs at the fast
# corner here, at each supply, temperature and CLK slew of its row.
WRITE_FF        := build/study/write_ff
WRITE_FF_POINTS := $(foreach vdd,1.08 1.20,$(foreach temp,25 125,$(foreach slew,97p 115p 150p,$(vdd)_$(temp)_$(slew))))
WRITE_FF_CELLS  := CPFF_X1 CPFF_X2 CPLT_X1 FOOT_SLP
KIT_CELLS       := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

write-ff: $(WRITE_FF_POINTS:%=$(WRITE_FF)/%.log) | setup
	$(PY) -m cestor.write_ff $^

# Each point is one folder and one ngspice process: the deck with the kit's
# fast models, the kit's buffers and the extracted cells, and its slew last.
$(WRITE_FF)/%.log: bench/write_column.sp bench/write_column_pulses.inc \
                   $(WRITE_FF_CELLS:%=build/extracted/%.spice)
	@folder=$(WRITE_FF)/$*; rm -rf $$folder; mkdir -p $$folder; \
	cp $(KIT_TECH)/ngspice/.spiceinit $$folder/; \
	set -- ff $(word 1,$(subst _, ,$*)) $(word 2,$(subst _, ,$*)) ff bcs; \
	{ head -n 1 bench/write_column.sp; \
	  $(call CORNER_HEADER); \
	  echo ".include $(KIT_CELLS)"; \
	  for cell in $(WRITE_FF_CELLS); do echo ".include $(CURDIR)/build/extracted/$$cell.spice"; done; \
	  tail -n +2 bench/write_column.sp | sed -e 's|\$$ROOT|$(CURDIR)|' \
	    -e 's|^\.end$$|.param slew=$(word 3,$(subst _, ,$*))\n.end|'; \
	} > $$folder/run.sp; \
	( cd $$folder && OMP_NUM_THREADS=1 ngspice -b run.sp 2>&1 ) > $@.part; \
	mv $@.part $@

# ------------------------------------------------------------------ tests ---

# The VGND hand check reads the netlists that signoff extracts.
TEST_NETLISTS := build/extracted/CPFF_X1.spice build/extracted/CPFF_X2.spice build/extracted/CPLT_X1.spice \
                 build/extracted/FOOT_SLP.spice

build/extracted/%.spice: build/gds/%.gds cdl/%.cdl
	signoff extract signoff/cestor.toml $*

test: setup $(TEST_NETLISTS)
	$(PY) -m pytest -q

clean:
	rm -rf build
