# daymark-notch. Every target runs from the project's root; ngspice runs one thread each.
# make            the main job: the filter at tt, its response at mid code and trimmed (build/response_tt.png)
# make test       pytest: the tester's procedure, the sizing, one integration run at tt
# make tables     gm/ID tables of sg13_lv_nmos, sg13_lv_pmos and sg13_hv_nmos at the locked corners (build/tables/)
# make size       the sizing script's choices and predicted figures (needs the tables)
# make model      model/notch.va compiled by OpenVAF into build/model/notch.osdi (make signoff builds it first)
# make signoff    signoff run on every configuration in signoff/ (the check every landing passes)
# make records    the recorded benches (vcm_ac, F5; powerup; buf_noise) at every corner; headroom (F10) at its row's slow_cold
# make plots      refreshes the committed plots in docs/plots/: response_tt.png from the main job, and from a sign-off
#                 run's folder (RUN, default build/signoff/notch) the datasheet's plots of notch/plots.py, each naming
#                 the run: make plots RUN=build/signoff/notch RUN_NAME="CI run of commit f7b5b3b"
# make mismatch   30 mismatch samples of every sampled row (trim_ac, offset, testmode, testmode_vin20, tone) at every corner
# make layout     the drawn cells (layout/draw.py, gdstk) into build/gds/, and docs/plots/layout_CELL.png (KLayout)
# make extract    the drawn cells' C-only netlists (signoff extract, Magic) into build/extracted/, which
#                 signoff/notch.toml's rows simulate
# make crossings  design-review D9's crossing runs, once, outside CI (neither make signoff nor .ci/run calls it),
#                 into build/crossings/
# make ptat       the PTAT input's error that the trim absorbs (ptat_range: k_low, k_high) at tt, slow_cold and fast_hot,
#                 nominal, outside CI, into build/ptat/ (a record, no row)
# make acquisition the ADC acquisition windows from 50 us down to 5 us (acq_window: each window's sample error, the
#                 shortest within 293 uV) at tt, slow_cold and fast_hot, nominal, outside CI, into build/acquisition/

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all setup response test tables size model signoff records mismatch crossings ptat acquisition plots layout
.PHONY: gds extract clean

all: response

# The set-up every target starts from, so that `make` and `make test` work on a fresh machine with an empty HOME:
# the kit ($PDK_ROOT), KLayout's Python ($PYTHON_EXE, for the layout's pictures) and ngspice are the machine's and
# are required by name; the Python packages of pyproject.toml are installed from the registry once (the stamp).
SETUP = build/setup.stamp
setup: $(SETUP)
$(SETUP): pyproject.toml
	@test -n "$$PDK_ROOT" || { echo "make: PDK_ROOT is not set: it names the folder that holds the kit ihp-sg13g2" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "make: no kit ihp-sg13g2 under \$$PDK_ROOT ($$PDK_ROOT)" >&2; exit 1; }
	@test -n "$$PYTHON_EXE" || { echo "make: PYTHON_EXE is not set: it names the Python that has KLayout's module" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "make: ngspice is not on PATH" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir --editable ".[test]"
	@mkdir -p build && touch $@

response: $(SETUP)
	$(PYTHON) -m notch.response build/response_tt.png

test: $(SETUP) model
	$(PYTHON) -m pytest -q tests

tables: $(SETUP)
	$(PYTHON) -m sizing.gmid

size: tables
	$(PYTHON) -m sizing.size

# The Verilog-A model, compiled from source by OpenVAF: signoff/notch.toml's [spice] osdi loads it in every run, and
# notch.spice loads it outside signoff.
MODEL_OSDI = build/model/notch.osdi
model: $(MODEL_OSDI)
$(MODEL_OSDI): model/notch.va
	@command -v openvaf >/dev/null || { echo "make: openvaf is not on PATH (the model's compiler)" >&2; exit 1; }
	@mkdir -p $(@D)
	openvaf $< -o $@

signoff: extract model
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; \
	done

gds: $(SETUP)
	$(PYTHON) layout/draw.py build/gds

DRAWN = ota ota_d bias buf tmsw
extract: gds
	@set -e; for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell; done

layout: gds
	mkdir -p docs/plots
	$$PYTHON_EXE layout/plot.py build/gds/ota.gds docs/plots/layout_ota.png
	$$PYTHON_EXE layout/plot.py build/gds/buf.gds docs/plots/layout_buf.png 640 512
	$$PYTHON_EXE layout/plot.py build/gds/ota_d.gds docs/plots/layout_ota_d.png
	$$PYTHON_EXE layout/plot.py build/gds/bias.gds docs/plots/layout_bias.png 720 500
	$$PYTHON_EXE layout/plot.py build/gds/tmsw.gds docs/plots/layout_tmsw.png 500 520

records: extract
	signoff sim signoff/notch.toml vcm_ac powerup buf_noise --corner tt,slow_cold,fast_hot --samples 0 --out build/records
	signoff sim signoff/notch.toml headroom --samples 0 --out build/records_headroom

mismatch: extract
	signoff sim signoff/notch.toml trim_ac offset testmode testmode_vin20 tone --corner tt,slow_cold,fast_hot --samples 30 --out build/mismatch

# design-review D9: each block's shortest bench, nominal, at the crossings the specification's ranges allow: slow
# and cold (the locked slow_cold); fast and hot at low supply (fast_hot with vdd at 1.08 V, iptat staying at 70 C's;
# slow_cold's vdd is 1.08 V already, so one --at serves both); the passives against the transistors (ff devices with
# wcs capacitors, ss with bcs: benches/crossings.toml, kept out of signoff/ so CI does not run it). Records, not rows:
# docs/review.md judges each figure against its row. At most 3 runs at once (-j), one ngspice thread each; each
# run's printout is kept beside its folder.
crossing = signoff sim $(1) --out build/crossings/$(2) > build/crossings/$(2).txt 2>&1; rc=$$?; \
	cat build/crossings/$(2).txt; exit $$rc
LOW_SUPPLY = --corner slow_cold,fast_hot --at vdd=1.08 --samples 0 -j 3

crossings: extract
	mkdir -p build/crossings
	$(call crossing,signoff/ota.toml ota_gm $(LOW_SUPPLY),ota)
	$(call crossing,signoff/ota_d.toml ota_d_gm $(LOW_SUPPLY),ota_d)
	$(call crossing,signoff/bias.toml bias_tail $(LOW_SUPPLY),bias)
	$(call crossing,signoff/buf.toml buf_ol $(LOW_SUPPLY),buf)
	$(call crossing,signoff/tmsw.toml tmsw_pass $(LOW_SUPPLY),tmsw)
	$(call crossing,signoff/notch.toml notch_ac trim_ac $(LOW_SUPPLY),notch)
	$(call crossing,benches/crossings.toml notch_ac trim_ac ota_gm ota_d_gm bias_tail buf_ol tmsw_pass --samples 0 -j 3,passives)

# Records, not rows (docs/review.md, "PTAT input range and ADC acquisition window (records)"): each corner's printout
# is kept beside the run folder. At most 3 runs at once (-j 3), one ngspice thread each; each bench takes under an hour
# a corner.
RECORD = --corner tt,slow_cold,fast_hot --samples 0 -j 3
record = signoff sim signoff/notch.toml $(1) $(RECORD) --out build/$(2) > build/$(2).txt 2>&1; rc=$$?; \
	cat build/$(2).txt; exit $$rc

ptat: extract
	$(call record,ptat_range,ptat)

acquisition: extract
	$(call record,acq_window,acquisition)

# The sign-off run's folder that the plots read, and its name as the plots give it (required: no name is guessed).
RUN ?= build/signoff/notch
RUN_NAME ?=
ifneq ($(filter plots,$(MAKECMDGOALS)),)
ifeq ($(strip $(RUN_NAME)),)
$(error make plots needs RUN_NAME, the run the plots come from, e.g. RUN_NAME="CI run of commit f7b5b3b")
endif
endif

plots: response
	mkdir -p docs/plots
	cp build/response_tt.png docs/plots/response_tt.png
	$(PYTHON) -m notch.plots "$(RUN)" docs/plots "$(RUN_NAME)"

clean:
	rm -rf build
