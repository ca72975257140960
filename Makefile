TARGET ?= dll500
KITS ?= sky130
TULKIN = tclsh bin/tulkin
LIBRARY = $(wildcard lib/tulkin/*.tcl lib/tulkin/cells/*.tcl lib/tulkin/magic/*.tcl)

.PHONY: all test cells clean $(KITS) $(addprefix cells-,$(KITS))

all: $(KITS)

$(KITS): %: build/%/$(TARGET)/sizing.tcl cells-%

# The tables are kept, though only pattern rules name them, because the sizer
# reads them again on every run
.SECONDARY: $(foreach kit,$(KITS),build/$(kit)/tables/kd_ff.tsv)

# The k_d table at ff is the last that the tables step writes
build/%/tables/kd_ff.tsv: kits/%.tcl lib/tulkin/tables.tcl lib/tulkin/kd.tcl lib/tulkin/netlist.tcl lib/tulkin/devices.tcl lib/tulkin/cells/stage.tcl lib/tulkin/cells/line.tcl
	$(TULKIN) tables $*

build/%/$(TARGET)/sizing.tcl: build/%/tables/kd_ff.tsv targets/$(TARGET).tcl $(LIBRARY)
	$(TULKIN) size $(TARGET) $*

$(addprefix cells-,$(KITS)): cells-%: build/%/$(TARGET)/sizing.tcl
	$(TULKIN) schematic $(TARGET) $*
	$(TULKIN) benches $(TARGET) $*
	$(TULKIN) layout $(TARGET) $*

# Views only, from the sizing that is already built
cells:
	for kit in $(KITS); do \
	    $(TULKIN) schematic $(TARGET) $$kit && \
	    $(TULKIN) benches $(TARGET) $$kit && \
	    $(TULKIN) layout $(TARGET) $$kit || exit 1; \
	done

# Some tests read the tables and the sizing of the target
test: $(foreach kit,$(KITS),build/$(kit)/$(TARGET)/sizing.tcl)
	tclsh tests/all.tcl

clean:
	rm -rf build
