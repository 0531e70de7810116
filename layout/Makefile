# layout/Makefile: the drawn Vernier line and its unit, built by one Magic script into build/layout/
# (never committed). The top Makefile's `layout` target calls this; alone: make -C layout.
#   ../build/layout/delay_cell.gds     flat GDS, top cell delay_cell (signoff/vernier_line.toml, konvernier.toml)
#   ../build/layout/vernier_line.gds   flat GDS, top cell vernier_line (signoff/vernier_line.toml, konvernier.toml)
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS := ../build/layout/vernier_line.gds ../build/layout/delay_cell.gds
LOG := ../build/layout/vernier_line.log

all: $(GDS)

# One run writes both. Magic runs from the project's root; a Tcl error stops the script before its
# last lines, so the log must end with the script's report, else the run fails and leaves no GDS.
$(GDS) &: vernier_line.tcl
	@mkdir -p ../build/layout && rm -f $(GDS)
	cd .. && magic -dnull -noconsole -rcfile $(MAGICRC) layout/vernier_line.tcl < /dev/null > build/layout/vernier_line.log 2>&1
	@grep -q '^vernier_line: column' $(LOG) || { rm -f $(GDS); tail -20 $(LOG); echo "layout/vernier_line.tcl failed; see build/layout/vernier_line.log"; exit 1; }
	@grep -E '^(delay_cell: unit|vernier_line: column)' $(LOG)

.PHONY: all
