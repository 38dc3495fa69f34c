# gupi: build, characterise, merge and sign off

CELLS   ?= sg13g2_buf_8 sg13g2_nand3b_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_a221oi_1 sg13g2_o21ai_1
CORNERS ?= tt ss ff
JOBS    ?= $(shell nproc)
LAUNCHER ?=
GRID_POINTS ?= 10

BUILD   := build/cmake
GUPI    := $(BUILD)/gupi
SIM     := --jobs $(JOBS) $(if $(LAUNCHER),--launcher "$(LAUNCHER)")

EXAMPLE     := tests/cases/example
EXAMPLE_OUT := build/example
# Input slew of the example's stages at its ports, ns
EXAMPLE_SLEW ?= 0.1

.PHONY: all build tech wire-table field-solver playback driver driver-check sdf test grid lib charz merge mapping \
        midpoints bound-check signoff check clean example-flow example-tables example-extract example-report example-misses example-sdf example-sdf-openrcx \
        example-summary bench

# Run the main job: merge the committed libraries, measure the driver and receiver tables, and
# time the example design at every corner
all: build
	@echo "== merge the committed libraries"
	$(MAKE) --no-print-directory merge MERGE_FROM=lib
	$(MAKE) --no-print-directory example-tables
	$(MAKE) --no-print-directory example-report
	$(MAKE) --no-print-directory example-sdf
	$(MAKE) --no-print-directory example-summary

build:
	cmake -S . -B $(BUILD) -G Ninja -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)

# Generate the wire builder's technology file from the kit's ITF and tech LEF
tech: build
	$(GUPI) tech --out tech/sg13g2.tech

# Print the per-unit-length table of every routing layer
wire-table: build
	tech/per_unit_length.sh $(GUPI)

# Compare the wire capacitance formulas with the FastCap2 field solver (outside CI)
field-solver: build
	test -x build/venv-field-solver/bin/python || python3 -m venv build/venv-field-solver
	build/venv-field-solver/bin/pip install --quiet fastcap2==2.1
	OMP_NUM_THREADS=1 build/venv-field-solver/bin/python tech/field_solver.py --self-test
	OMP_NUM_THREADS=1 build/venv-field-solver/bin/python tech/field_solver.py --tech tech/sg13g2.tech \
	  --gupi $(GUPI) --out build/field_solver/tables.rst

test: build
	cd $(BUILD) && ctest --output-on-failure -j $(JOBS)

# Find and record the grid of each cell and corner (outside CI)
grid: build
	for corner in $(CORNERS); do for cell in $(CELLS); do \
	  $(GUPI) grid --cell $$cell --corner $$corner --points $(GRID_POINTS) $(SIM) || exit 1; \
	done; done

# Characterise into the committed lib/ folder
lib: build
	for corner in $(CORNERS); do for cell in $(CELLS); do \
	  $(GUPI) characterise --cell $$cell --corner $$corner --out lib $(SIM) || exit 1; \
	done; done

# Characterise afresh into build/charz, for [[rebuilt]]
charz: build
	for corner in $(CORNERS); do for cell in $(CELLS); do \
	  $(GUPI) characterise --cell $$cell --corner $$corner --out build/charz $(SIM) || exit 1; \
	done; done

# Merge the single-cell files and the tie cells into one library a corner
MERGE_FROM ?= build/charz

merge: build
	for corner in $(CORNERS); do \
	  $(GUPI) tie --corner $$corner --out build/ties $(SIM) || exit 1; \
	  $(GUPI) merge --name gupi_$$corner --out build/lib/gupi_$$corner.lib $(MERGE_FROM)/$$corner/*.lib \
	    build/ties/$$corner/sg13g2_tie.lib || exit 1; \
	done

# Map the test designs onto every corner's merged library and prove them equal to their RTL
mapping: merge
	CORNERS="$(CORNERS)" tests/cases/mapping/run.sh

# Simulate the centre of every grid cell against the characterised tables (outside CI)
midpoints: build
	for corner in $(CORNERS); do for cell in $(CELLS); do \
	  $(GUPI) midpoints --cell $$cell --corner $$corner $(SIM) 2>/dev/null || exit 1; \
	done; done

# Simulate every side state of every pin at every grid point and grid cell centre against the arcs
# without when of the committed libraries (outside CI, apart from the CI sample)
bound-check: build
	@mkdir -p build/bound_check
	failed=; for corner in $(CORNERS); do for cell in $(CELLS); do \
	  echo "== bound check of $$cell at $$corner"; \
	  $(GUPI) bound-check --cell $$cell --corner $$corner $(SIM) > build/bound_check/$${cell}_$$corner.txt \
	    2> build/bound_check/$${cell}_$$corner.err; status=$$?; \
	  cat build/bound_check/$${cell}_$$corner.txt; \
	  test $$status -eq 0 || failed="$$failed $$cell/$$corner"; \
	done; done; \
	if [ -n "$$failed" ]; then echo "bound check misses:$$failed"; exit 1; fi

# Hold the pi model, Ceff and Thevenin driver of every test net to its ladder in ngspice
playback: build
	$(GUPI) playback $(SIM)

# Measure the driver current tables, fit their output networks, and measure the receiver charge tables
driver: build
	for corner in $(CORNERS); do for cell in $(CELLS); do \
	  $(GUPI) driver --cell $$cell --corner $$corner $(SIM) || exit 1; \
	  $(GUPI) receiver --cell $$cell --corner $$corner $(SIM) || exit 1; \
	done; done

# Hold the current-source driver to ngspice at midpoint capacitors and on every test net's ladder
driver-check: driver
	$(GUPI) driver-check $(SIM)

# Time every test design into SDF, and check it with OpenSTA and against ngspice (after make merge,
# make driver and the driver check's CI sample, as .ci/run runs them)
sdf: build
	tests/cases/sdf/run_designs.sh build/sdf
	tests/cases/sdf/chain_against_ngspice.sh build/sdf

# Map, place and route the example design with the OpenROAD flow and commit its results (outside CI)
example-flow: build
	$(MAKE) --no-print-directory merge MERGE_FROM=lib
	NUM_CORES=$${NUM_CORES:-3} $(EXAMPLE)/run.sh $(EXAMPLE_OUT)

# Measure the driver and receiver tables of the six cells, going on past a cell whose tables
# fail, whose nets the net report then gives without current-source figures
example-tables: build
	@mkdir -p $(EXAMPLE_OUT)/tables
	@rm -f $(EXAMPLE_OUT)/tables/failed.txt
	@for corner in $(CORNERS); do for cell in $(CELLS); do \
	  for kind in driver receiver; do \
	    log=$(EXAMPLE_OUT)/tables/$${kind}_$${cell}_$$corner.log; \
	    if $(GUPI) $$kind --cell $$cell --corner $$corner $(SIM) > $$log 2>&1; then \
	      echo "== $$kind tables of $$cell at $$corner: done"; \
	    else \
	      echo "== $$kind tables of $$cell at $$corner: FAILED, $$(tail -n 1 $$log)"; \
	      echo "$$kind $$cell $$corner" >> $(EXAMPLE_OUT)/tables/failed.txt; \
	    fi; \
	  done; \
	done; done

# Extract the example's committed routed DEF
example-extract: build
	@echo "== extract $(EXAMPLE)/example.def"
	@mkdir -p $(EXAMPLE_OUT)
	$(GUPI) extract --def $(EXAMPLE)/example.def --tech tech/sg13g2.tech --out $(EXAMPLE_OUT)/gupi \
	  > $(EXAMPLE_OUT)/extract.txt

# Write the example's net report at every corner
example-report: example-extract
	for corner in $(CORNERS); do \
	  echo "== net report at $$corner"; \
	  $(GUPI) report --lib build/lib/gupi_$$corner.lib --spef $(EXAMPLE_OUT)/gupi/example.spef --slew $(EXAMPLE_SLEW) \
	    --corner $$corner --driver build/driver > $(EXAMPLE_OUT)/report_$$corner.rst || exit 1; \
	  echo "wrote $(EXAMPLE_OUT)/report_$$corner.rst"; \
	done

# List the driver check's misses that signoff/pending holds, which gupi sdf names and counts
example-misses:
	@mkdir -p $(EXAMPLE_OUT)
	sed -n 's/^project:csm_figures://p' signoff/pending > $(EXAMPLE_OUT)/driver_misses.txt

# Write the example's SDF at every corner
example-sdf: example-extract example-misses
	for corner in $(CORNERS); do \
	  echo "== SDF at $$corner"; \
	  $(GUPI) sdf --verilog $(EXAMPLE)/final.v --spef $(EXAMPLE_OUT)/gupi/example.spef --lib build/lib/gupi_$$corner.lib \
	    --corner $$corner --slew $(EXAMPLE_SLEW) --out $(EXAMPLE_OUT)/$$corner.sdf --report $(EXAMPLE_OUT)/sdf_$$corner.rst \
	    --driver-misses $(EXAMPLE_OUT)/driver_misses.txt --jobs $(JOBS) || exit 1; \
	done

# Write the example's SDF at ss on OpenRCX's SPEF
example-sdf-openrcx: build example-misses
	$(GUPI) sdf --verilog $(EXAMPLE)/final.v --spef $(EXAMPLE)/example_openrcx.spef --lib build/lib/gupi_ss.lib \
	  --corner ss --slew $(EXAMPLE_SLEW) --out $(EXAMPLE_OUT)/ss_openrcx.sdf --report $(EXAMPLE_OUT)/sdf_ss_openrcx.rst \
	  --driver-misses $(EXAMPLE_OUT)/driver_misses.txt --jobs $(JOBS)

# Count the left-out figures of each net report, the stages on the miss list
example-summary:
	@echo "== summary of the example's stages on the miss list"
	@if [ -s $(EXAMPLE_OUT)/tables/failed.txt ]; then \
	  echo "tables that failed: $$(tr '\n' ',' < $(EXAMPLE_OUT)/tables/failed.txt | sed 's/,$$//; s/,/, /g')"; \
	fi
	@for corner in $(CORNERS); do \
	  report=$(EXAMPLE_OUT)/report_$$corner.rst; \
	  test -r $$report || { echo "no $$report"; exit 1; }; \
	  echo "$$corner: $$(grep -c '^Net .* is driven\|^Driver ' $$report) nets timed," \
	    "$$(grep -c ' are left out: ' $$report) figure groups left out," \
	    "$$(grep -c 'has no current-source figures' $$report) without current-source figures," \
	    "$$(grep -c 'is tied to a constant' $$report) tie nets"; \
	done

# Time gupi sdf against OpenSTA on the example tiled 20 times, on two cores (a measurement, not a test)
bench:
	CMAKE_BUILD_PARALLEL_LEVEL=2 $(MAKE) --no-print-directory merge MERGE_FROM=lib
	python3 bench/tile.py --verilog $(EXAMPLE)/final.v --spef $(EXAMPLE)/example_gupi.spef --copies 20 --out build/bench
	bench/run.sh build/bench

signoff:
	signoff run signoff/gupi.toml

check:
	bash .ci/run

clean:
	rm -rf build
