CONFIG := signoff/wardscan.toml
CORNER ?= typ
JOBS ?= $(shell nproc)
PYTHON ?= python3
# The kit's PCell library writes its preprocessed modules into the temporary folder and deletes them,
# so two trees built at once (as signoff builds its faults) broke each other's builds in a shared /tmp.
KLAYOUT := TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: frame test setup sequencer layout extracted plots signoff bench crossings clean

frame: sequencer extracted
	signoff sim $(CONFIG) frame --corner $(CORNER) --out build/frame

test: setup sequencer extracted
	$(PYTHON) -m pytest -q tests

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

sequencer: build/wardscan_seq

build/wardscan_seq: rtl/wardscan_seq.sv rtl/wardscan_seq_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/wardscan_seq_cosim.sv rtl/wardscan_seq.sv

# drawn blocks, a KLayout script each, and the leaves that each one writes into build/layout
OTA_CORE := ota_amp ota_switches boost_n boost_p
CAP_ARRAY := cap_array
COMPARATOR := comparator_preamp comparator_latch
BIAS_GEN := bias_gen
DRAWN := $(if $(OTA_CORE),ota_core) $(if $(CAP_ARRAY),cap_array) $(if $(COMPARATOR),comparator) $(if $(BIAS_GEN),bias_gen)

layout:
	mkdir -p build/tmp
	for block in $(DRAWN); do $(KLAYOUT) -r layout/$$block.py || exit 1; done

# Magic's extraction with each device's fingers merged, which the benches simulate. Each leaf is
# extracted through the configuration of the block that draws it.
LEAVES := $(addprefix ota_core:,$(OTA_CORE)) $(addprefix cap_array:,$(CAP_ARRAY)) \
	$(addprefix comparator:,$(COMPARATOR)) $(addprefix bias_gen:,$(BIAS_GEN))

extracted: layout
	for leaf in $(LEAVES); do \
	    config=$${leaf%%:*}; cell=$${leaf#*:}; \
	    signoff extract -D merged= signoff/$$config.toml $$cell && \
	    $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# datasheet curves from the model bench of a sign-off run, and each drawn block's layout
MODEL_RUN ?= build/signoff/wardscan/spec/model/typ

plots: layout
	mkdir -p build/tmp
	$(KLAYOUT) -r layout/plot_layout.py
	LAYOUT_BLOCK=cap_array LAYOUT_LEAVES="$(CAP_ARRAY)" $(KLAYOUT) -r layout/plot_layout.py
	LAYOUT_BLOCK=comparator LAYOUT_LEAVES="$(COMPARATOR)" $(KLAYOUT) -r layout/plot_layout.py
	LAYOUT_BLOCK=bias_gen LAYOUT_LEAVES="$(BIAS_GEN)" $(KLAYOUT) -r layout/plot_layout.py
	$(PYTHON) doc/plots.py $(MODEL_RUN) doc

bench: sequencer extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/$(BENCH)

signoff: sequencer extracted
	signoff run $(CONFIG) -j $(JOBS)

# corners outside the locked three, run by hand and recorded in doc/crossings.rst
crossings: extracted
	signoff sim crossings/crossings.toml startup leak loop ratio compare hold shifters -j 2 --out build/crossings

clean:
	rm -rf build
