# itslope top-level Makefile.
#   make test        all tcltest files and sign-off checks; ends "N passed, N failed"
#   make tech        regenerate the committed process-constant table tech/ (ngspice on $PDK_ROOT)
#   make demo        the main job: the two release variants in build/demo: new, sizing, schematic, layout
#   make views       refresh the committed schematic views (views/) after a deliberate sizing change
#   make signoff V=NAME   whole converter: layout, Magic + KLayout DRC, netgen LVS, extraction; non-zero on any failure
TCLSH ?= tclsh
export PDK_ROOT ?= /opt/pdk

.PHONY: test tech demo views clean signoff
test:
	$(TCLSH) tests/all.tcl

tech:
	$(MAKE) -C tech

demo:
	rm -rf build/demo && mkdir -p build/demo
	cd build/demo && ../../bin/itslope new meter10 -arch dual -bits 10 -cint 4p -rint 200k -mirror cascode \
	 && ../../bin/itslope new housekeep8 -arch single -bits 8 -mirror lvcascode \
	 && ../../bin/itslope sizing meter10 && ../../bin/itslope sizing housekeep8 \
	 && ../../bin/itslope schematic meter10 && ../../bin/itslope schematic housekeep8 \
	 && ../../bin/itslope layout meter10 && ../../bin/itslope layout housekeep8

views:
	echo 'lappend auto_path tcl; package require itslope; ::itslope::schematic::update_views' | $(TCLSH)

clean:
	rm -rf build

signoff:
	@test -n "$(V)" || { echo "usage: make signoff V=NAME (a variant in variants/)"; exit 2; }
	echo 'lappend auto_path tcl; package require itslope; exit [::itslope::layout::signoff_main $(V)]' | $(TCLSH)
