MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= python3
PYTEST = $(PYTHON) -m pytest -q -p no:cacheprovider
export OMP_NUM_THREADS = 1

LAYOUT_SOURCES = $(wildcard layout/*.tcl) tools/tile.tcl cells/bensup_array.spice cells/supply_switch.spice \
	cells/release_sequencer.spice cells/wl_driver.spice cells/column_top.spice
CELLS = bitcell_probe array_core latch_pair sense_amp bensup_array
GDS = $(CELLS:%=build/gds/%.gds)

.PHONY: all layouts python-packages signoff test unit model-params sensitivity clean

all: layouts

layouts: $(GDS)

$(GDS) &: $(LAYOUT_SOURCES)
	@mkdir -p build
	BUILD_DIR=build $(MAGIC) layout/build.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)

# The model, the post scripts and the tests import these; pip leaves what is
# already at the pinned version alone.
python-packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

signoff: all python-packages
	signoff run signoff/bensup.toml

unit: python-packages
	@mkdir -p build
	$(MAGIC) tests/test_generators.tcl > build/test_generators.log 2>&1 || (cat build/test_generators.log; exit 1)
	@grep "^test_generators:" build/test_generators.log
	$(MAGIC) tests/test_edge_dummy.tcl > build/test_edge_dummy.log 2>&1 || (cat build/test_edge_dummy.log; exit 1)
	@grep "^test_edge_dummy:" build/test_edge_dummy.log
	$(MAGIC) tests/test_tile.tcl > build/test_tile.log 2>&1 || (cat build/test_tile.log; exit 1)
	@grep "^test_tile:" build/test_tile.log
	$(MAGIC) tests/test_rows.tcl > build/test_rows.log 2>&1 || (cat build/test_rows.log; exit 1)
	@grep "^test_rows:" build/test_rows.log
	tclsh tests/test_kit_header.tcl > build/test_kit_header.log 2>&1 || (cat build/test_kit_header.log; exit 1)
	@grep "^test_kit_header:" build/test_kit_header.log
	tclsh tests/test_geometry.tcl > build/test_geometry.log 2>&1 || (cat build/test_geometry.log; exit 1)
	@grep "^test_geometry:" build/test_geometry.log
	tclsh tests/test_bensup_array_netlist.tcl > build/test_bensup_array_netlist.log 2>&1 || (cat build/test_bensup_array_netlist.log; exit 1)
	@grep "^test_bensup_array_netlist:" build/test_bensup_array_netlist.log
	tclsh tests/test_noise_instances.tcl > build/test_noise_instances.log 2>&1 || (cat build/test_noise_instances.log; exit 1)
	@grep "^test_noise_instances:" build/test_noise_instances.log
	$(PYTEST) tests/model tests/benches tests/tools

# The device table is generated; a failed fit leaves the committed one alone.
model-params:
	@mkdir -p build
	$(PYTHON) model/device_table.py > build/device_params.csv
	mv build/device_params.csv model/device_params.csv

sensitivity:
	$(PYTHON) model/sensitivity.py

test: all unit signoff

clean:
	rm -rf build
