# itslope top-level Makefile.
#   make test        all tcltest files and sign-off checks; ends "N passed, N failed"
#   make tech        regenerate the committed process-constant table tech/ (ngspice on $PDK_ROOT)
#   make demo        the main job: the two release variants in build/demo: new, sizing, schematic, layout
#   make views       refresh the committed schematic views (views/) after a deliberate sizing change
#   make signoff V=NAME   whole converter: layout, Magic + KLayout DRC, netgen LVS, extraction; non-zero on any failure
#   make check       hold every measured figure against spec/spec.tsv (V=NAME; default both release
#                    variants); runs the short form of benches whose results are missing or stale
#   make report      fill datasheets/NAME.md from the bench results (V=NAME; default both)
TCLSH ?= tclsh
export PDK_ROOT ?= /opt/pdk

.PHONY: test tech demo views clean check report signoff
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

V ?= meter10 housekeep8
check:
	@rc=0; for v in $(V); do bin/itslope bench $$v -check || rc=1; done; exit $$rc

report:
	@for v in $(V); do bin/itslope report $$v || exit 1; done

signoff:
	@rc=0; for v in $(V); do echo 'lappend auto_path tcl; package require itslope; if {[catch {::itslope::layout::signoff_main '$$v'} r]} { puts stderr $$r; exit 1 }; exit $$r' | $(TCLSH) || rc=1; done; exit $$rc

# Whole-converter benches (tcl/bench/conv.tcl speed.tcl linearity.tcl ripple.tcl step.tcl).
#   make bench-speed   s/clock of the control block alone, the analog with ideal control, the whole converter; ratio
#   make full-conv     conv + linearity (full resolution) + ripple + step, both variants, full condition sets
BV ?= housekeep8
.PHONY: bench-speed full-conv
bench-speed:
	echo 'lappend auto_path tcl; package require itslope; set s [::itslope::sizing::run [::itslope::variant::load $(BV) [pwd]]]; ::itslope::bench::speed::run $$s [file join [pwd] build bench-speed $(BV)] [::itslope::bench::speed::conds $$s short] {}' | $(TCLSH)
full-conv:
	for v in housekeep8 meter10; do for b in conv linearity ripple step; do \
	 echo "lappend auto_path tcl; package require itslope; set s [::itslope::sizing::run [::itslope::variant::load $$v [pwd]]]; set r [::itslope::bench::$${b}::run \$$s [file join [pwd] build full-conv $$v $$b] [::itslope::bench::$${b}::conds \$$s full] {-mode full}]; ::itslope::bench::write_tsv [file join [pwd] build full-conv $$v-$$b.tsv] \$$r" | $(TCLSH) || exit 1; done; done
