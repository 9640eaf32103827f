# daymark-notch. Every target runs from the project's root; ngspice runs one thread each.
# make            the main job: the filter at tt, its response at mid code and trimmed (build/response_tt.png)
# make test       pytest: the tester's procedure, the sizing, one integration run at tt
# make tables     gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the locked corners (build/tables/)
# make size       the sizing script's choices and predicted figures (needs the tables)
# make signoff    signoff run on every configuration in signoff/ (the check every landing passes)
# make records    the recorded benches (vcm_ac, F5; powerup; buf_noise) at every corner; headroom (F10) at its row's slow_cold
# make plots      refreshes the committed plots in docs/plots/ from the main job and the sign-off run
# make mismatch   30 mismatch samples of every sampled row (trim_ac, offset, testmode_vin20) at every corner
# make layout     the drawn cells (layout/draw.py, gdstk) into build/gds/, and docs/plots/layout_CELL.png (KLayout)
# make extract    the drawn cells' C-only netlists (signoff extract, Magic) into build/extracted/, which
#                 signoff/notch.toml's rows simulate

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all setup response test tables size signoff records mismatch plots layout gds extract clean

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

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

tables: $(SETUP)
	$(PYTHON) -m sizing.gmid

size: tables
	$(PYTHON) -m sizing.size

signoff: extract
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
	signoff sim signoff/notch.toml trim_ac offset testmode_vin20 --corner tt,slow_cold,fast_hot --samples 30 --out build/mismatch

plots: response
	mkdir -p docs/plots
	cp build/response_tt.png docs/plots/response_tt.png

clean:
	rm -rf build
