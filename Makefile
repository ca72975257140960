TARGET ?= dll500
KITS ?= sky130 sg13g2
KLAYOUT_KITS ?= sg13g2
TULKIN = tclsh bin/tulkin
LIBRARY = $(wildcard lib/tulkin/*.tcl lib/tulkin/cells/*.tcl lib/tulkin/magic/*.tcl)

.PHONY: all test cells klayout clean $(KITS) $(addprefix cells-,$(KITS))

all: $(KITS)

$(KITS): %: build/%/$(TARGET)/offsets_tt.tsv

# Only pattern rules name the tables list and the sizing, so they are kept
# from make's removal of intermediate files.
.SECONDARY: $(foreach kit,$(KITS),build/$(kit)/tables/tables.list build/$(kit)/$(TARGET)/sizing.tcl)

build/%/tables/tables.list: kits/%.tcl lib/tulkin/tables.tcl lib/tulkin/netlist.tcl
	$(TULKIN) tables $*

# k_d is measured on the stage that the sizer proposes, and the sizer then
# sizes again with it. The first proposal takes a step input's k_d. A pass
# that matches writes the sizing, and the third that does not fails with
# its reason.
build/%/$(TARGET)/sizing.tcl: build/%/tables/tables.list targets/$(TARGET).tcl $(LIBRARY)
	rm -f build/$*/$(TARGET)/kd_*.tsv build/$*/$(TARGET)/kd_stage.tcl
	$(TULKIN) size $(TARGET) $*
	for pass in 1 2 3; do \
	    test -f build/$*/$(TARGET)/proposal.tcl || break; \
	    $(TULKIN) kd $(TARGET) $* && $(TULKIN) size $(TARGET) $* || exit 1; \
	done
	test -f $@

$(addprefix cells-,$(KITS)): cells-%: build/%/$(TARGET)/sizing.tcl
	$(TULKIN) schematic $(TARGET) $*
	$(TULKIN) benches $(TARGET) $*
	$(TULKIN) layout $(TARGET) $*

# Each device of one stage of the extracted line is offset by its threshold
# sigma, and tap 4 measured. The tests hold the sizer's mismatch model to it.
build/%/$(TARGET)/offsets_tt.tsv: build/%/$(TARGET)/sizing.tcl
	$(MAKE) cells-$*
	$(TULKIN) offsets $(TARGET) $*

# Views only, from the sizing that is already built
cells:
	for kit in $(KITS); do \
	    $(TULKIN) schematic $(TARGET) $$kit && \
	    $(TULKIN) benches $(TARGET) $$kit && \
	    $(TULKIN) layout $(TARGET) $$kit || exit 1; \
	done

# The kit's own KLayout LVS, on the kits whose file names its deck
klayout: $(foreach kit,$(KLAYOUT_KITS),build/$(kit)/$(TARGET)/offsets_tt.tsv)
	for kit in $(KLAYOUT_KITS); do \
	    $(TULKIN) klayout $(TARGET) $$kit || exit 1; \
	done

# Some tests read the tables, the sizing and the offset runs of the target
test: $(foreach kit,$(KITS),build/$(kit)/$(TARGET)/offsets_tt.tsv)
	tclsh tests/all.tcl

clean:
	rm -rf build
