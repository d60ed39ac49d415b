# tech/Makefile -- regenerate the committed SKY130 process-constant table with ngspice.
#   make -C tech          runs every bench (tech/extract.tcl), writes sky130a_process.tsv
# Run-time decks, logs and data go to build/tech/ (ignored).  ITSLOPE_JOBS=N limits
# the number of parallel ngspice processes (default: nproc).
TCLSH ?= tclsh
export PDK_ROOT ?= /opt/pdk
ROOT  := $(abspath ..)
BUILD := $(ROOT)/build/tech

.PHONY: all table clean
all: table

table:
	rm -rf $(BUILD) && mkdir -p $(BUILD)
	$(TCLSH) extract.tcl sky130a_process.tsv $(BUILD)

clean:
	rm -rf $(BUILD)
