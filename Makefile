# daupad build and test

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/daupad.toml
BENCHES := rf rf_drawn tone esd_pos esd_neg ramp leak idd esd_dc model
JOBS ?= 4

.PHONY: all venv gmid esd gds picture pad coil coil-search coil-picture coil-drc coil-connect pair-coil pair-connect pair-search pad-drc pad-connect tune sizes results crossings touchstone datasheet test pytest signoff clean

all: gds picture coil-picture results

# Python environment
$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/done

# gm/ID tables at every corner
build/gmid/done: $(VENV)/done design/gmid.py design/kit.py signoff/daupad.limits.toml
	$(PY) design/gmid.py --jobs $(JOBS)
	touch $@

gmid: build/gmid/done

# esd_dual netlist rebuilt from the tables, held equal to ip/esd_dual.sp
build/esd/esd_dual.sp: build/gmid/done design/size_esd.py design/esd_netlist.py
	$(PY) design/size_esd.py --out $@

esd: build/esd/esd_dual.sp

# drawn core, its path resistances and its picture
build/gds/daupad_core.gds: $(VENV)/done layout/core.py
	$(PY) layout/core.py

gds: build/gds/daupad_core.gds

doc/layout.png: build/gds/daupad_core.gds layout/picture.py
	$(PY) layout/picture.py build/gds/daupad_core.gds $@

picture: doc/layout.png

# chosen T-coil spiral: drawn, solved, its figures and netlist, its picture, its DRC and
# its connectivity
COIL_BUILT := build/coil/tcoil.gds build/coil/tcoil.json build/coil/tcoil_drawn.sp \
              build/coil/tcoil_paths.sp

$(COIL_BUILT) &: $(VENV)/done coil/tcoil.toml ip/tcoil.sp $(wildcard coil/*.py)
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PY) -m coil

coil: $(COIL_BUILT)

# the spiral for ip/tcoil.sp and the table of solved Q, outside CI
coil-search: venv gds
	signoff extract signoff/daupad_core.toml daupad_core
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PY) design/search_coil.py --jobs $(JOBS)

doc/coil.png: build/coil/tcoil.gds coil/picture.py
	$(PY) -m coil.picture build/coil/tcoil.gds $@

coil-picture: doc/coil.png

coil-drc: coil
	$(PY) -m coil.drc build/coil/tcoil.gds build/coil/drc

coil-connect: build/coil/tcoil.gds
	$(PY) -m coil.connect build/coil/tcoil.gds --spec coil/tcoil.toml

# symmetric transformer for the balun-fed pair: drawn, its DRC and its picture, and its
# connectivity
PAIR_BUILT := build/coil/tpair.gds build/coil/tpair.json build/coil/tpair_drawn.sp \
              build/coil/tpair.sp

$(PAIR_BUILT) &: $(VENV)/done coil/tpair.toml $(wildcard coil/*.py)
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PY) -m coil.pair coil/tpair.toml build/coil/tpair.gds \
	  --solve build/coil/tpair.json --netlists build/coil/tpair_drawn.sp build/coil/tpair.sp

pair-coil: $(PAIR_BUILT)
	$(PY) -m coil.drc build/coil/tpair.gds build/coil/drc_tpair tpair
	$(PY) -m coil.picture build/coil/tpair.gds doc/tpair.png

pair-connect: build/coil/tpair.gds
	$(PY) -m coil.connect build/coil/tpair.gds --pair coil/tpair.toml

# the transformer for coil/tpair.toml and its table of solved candidates, outside CI;
# two worker processes unless JOBS is given
PAIR_JOBS = $(if $(filter command line environment,$(origin JOBS)),$(JOBS),2)

pair-search: venv gds
	signoff extract signoff/daupad_core.toml daupad_core
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PY) design/search_pair.py --jobs $(PAIR_JOBS)

# whole pad in one cell: bond pad, coil and core with their leads, its strike paths and
# its picture
PAD_BUILT := build/gds/daupad.gds build/gds/daupad_paths.sp build/gds/daupad_loads.json

$(PAD_BUILT) &: $(VENV)/done layout/pad.py layout/core.py $(COIL_BUILT)
	$(PY) layout/pad.py

pad: $(PAD_BUILT) doc/pad.png

doc/pad.png: build/gds/daupad.gds layout/picture.py
	$(PY) layout/picture.py build/gds/daupad.gds $@

# the whole pad in the kit's KLayout deck and Magic's full rules, and each lead on its
# own pin of the core
pad-drc: pad
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PY) layout/pad_drc.py build/gds/daupad.gds build/pad_drc

pad-connect: build/gds/daupad.gds
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PY) layout/pad_connect.py build/gds/daupad.gds

# sizes printed from the tables
sizes: gmid
	$(PY) design/size_esd.py
	$(PY) design/size_clamp.py
	$(PY) design/size_lna.py

# coil tuned on the extracted core; make tune WRITE=--write sets ip/tcoil.sp
tune: gds coil
	signoff extract signoff/daupad_core.toml daupad_core
	$(PY) design/tune_tcoil.py $(WRITE)

# every bench at the typical corner, ending with signoff's own results table; the
# strike benches read the whole pad's path resistances that make pad writes
results: gmid gds build/gds/daupad_paths.sp
	@for bench in $(BENCHES); do \
	  echo "running $$bench at tt"; \
	  signoff sim $(CONFIG) $$bench --corner tt > build/results_$$bench.log || { cat build/results_$$bench.log; exit 1; }; \
	done
	@echo; echo "results at tt, extracted core (signoff sim $(CONFIG) BENCH --corner tt):"
	@first=1; for bench in $(BENCHES); do \
	  table=build/signoff/$(basename $(notdir $(CONFIG))).sim.$$bench/spec/table.md; \
	  test -s $$table || { echo "no results table in $$table"; exit 1; }; \
	  if [ $$first = 1 ]; then head -2 $$table; first=0; fi; \
	  tail -n +3 $$table; \
	done

# every block's shortest bench at the crossing corners, outside CI
crossings: gmid gds build/gds/daupad_paths.sp
	$(PY) crossings/table.py

# Touchstone files of the pad alone: the model at every corner, the netlist at tt
MODEL_RUNS := build/signoff/daupad.sim.model/spec/model
CORNERS := $(shell awk '/^\[\[corner\]\]/ {take = 1; next} take && /^name/ {gsub(/"/, "", $$3); print $$3; take = 0}' signoff/daupad.limits.toml)

touchstone: venv gds
	@test -n "$(CORNERS)" || { echo "no corners read from signoff/daupad.limits.toml"; exit 1; }
	@mkdir -p build/touchstone
	@for corner in $(CORNERS); do \
	  echo "model bench at $$corner"; \
	  signoff sim $(CONFIG) model --corner $$corner || exit 1; \
	  cp $(MODEL_RUNS)/$$corner/pad_model.s2p build/touchstone/pad_model_$$corner.s2p || exit 1; \
	  if [ $$corner = tt ]; then \
	    cp $(MODEL_RUNS)/tt/pad_netlist.s2p build/touchstone/pad_netlist_tt.s2p || exit 1; \
	  fi; \
	done
	@ls build/touchstone

# datasheet curves from signoff sim runs, drawn into doc/
datasheet: gds build/gds/daupad_paths.sp
	$(PY) doc/curves.py

# tests/test_pad_loads.py holds ip/daupad.sp to the drawn loads
pytest: venv build/gds/daupad_loads.json
	$(PY) -m pytest -q tests

signoff: build/gds/daupad_paths.sp
	@echo "open items (signoff/pending):"; cat signoff/pending; echo
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: gmid esd gds coil coil-connect pair-coil pair-connect pad pad-drc pad-connect pytest signoff

clean:
	rm -rf build
