TARGET ?= dll500
KITS ?= sky130
TULKIN = tclsh bin/tulkin

.PHONY: all test clean $(KITS)

all: $(KITS)

$(KITS): %:
	$(TULKIN) tables $*
	$(TULKIN) size $(TARGET) $*
	$(TULKIN) schematic $(TARGET) $*
	$(TULKIN) benches $(TARGET) $*
	$(TULKIN) layout $(TARGET) $*

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
