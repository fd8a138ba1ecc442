CONFIG := signoff/bluebiquad.toml
SIM := signoff sim $(CONFIG)

.PHONY: all deps gds typical test signoff datasheet schematic thd-mismatch cell-corners crossings clean

all: test typical

# ngspice, verilator and signoff are machine tools; the first two fall back to the distribution's packages
deps:
	@command -v ngspice >/dev/null || { apt-get update -qq && apt-get install -y -qq ngspice; }
	@command -v verilator >/dev/null || { apt-get update -qq && apt-get install -y -qq verilator; }
	@command -v signoff >/dev/null || { echo "signoff is not installed on this machine" >&2; exit 1; }
	@python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the conveyor's layout, built and never committed
gds:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it must name a python that has the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) layout/dxccii.py

typical: deps gds
	$(SIM) filter --corner tt

test: deps
	python3 -m pytest -q tests

signoff: deps gds
	signoff run signoff/dxccii.toml
	signoff run $(CONFIG)

# the datasheet's plots and the readme's tables from a finished run of `make signoff`
# RUN_COMMIT must name the commit that the run was made from
RUN := build/signoff/bluebiquad
RUN_COMMIT := $(shell git rev-parse --short HEAD)
datasheet: deps
	python3 doc/plots.py $(RUN) --commit $(RUN_COMMIT)
	python3 doc/results.py $(RUN) $(RUN_COMMIT) $(if $(wildcard build/schematic/spec/values.csv),--schematic build/schematic $(RUN_COMMIT))

# every bench with the conveyor from its schematic, for the readme's schematic column
schematic: deps gds
	$(SIM) ac trim thd noise filter model offset supply stability cell enable code_change blocker swing psrr drift \
		sources sampling trim_cm ac_cm tones_cm noise_cm stability_cm model_cm trim_bp thd_bp noise_bp offset_bp \
		enable_bp code_change_bp stability_bp cell_bp model_bp --schematic --out build/schematic

# runs kept out of ci, recorded in doc/design_review.rst
thd-mismatch: deps gds
	$(SIM) thd --corner tt --samples 30

cell-corners: deps gds
	for corner in tt ss_cold ss_hot ff_cold; do $(SIM) cell --corner $$corner || exit 1; done

# each block's shortest bench, the trim search and the filter beyond the four signed-off corners
CROSSINGS := ss_cold_lowrc,ff_hot_lowvdd_highrc,ff_hot_lowrc,sf,fs
crossings: deps gds
	signoff sim -j 4 benches/crossings.toml cell supply stability enable trim filter code_change --corner $(CROSSINGS) --out build/crossings

clean:
	rm -rf build
