# ----------------------------------------------------------------------------
# Makefile   layouts, netlists, benches, tests and sign-off
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEM   := xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc --tcl 'set undo_type memory'
SIGNOFF  := signoff run signoff/sram16x16.toml
JOBS     ?= $(shell nproc)

# Cells, schematics and benches. Each layout/params/bitcell_EDGE.tcl gives a
# frame at an edge of the bitcell generator's range.
EDGES      := $(patsubst layout/params/bitcell_%.tcl,%,$(wildcard layout/params/bitcell_*.tcl))
LAYOUTS    := bitcell_frame bitcell_array2x2 $(EDGES:%=bitcell_frame_%) $(EDGES:%=bitcell_array2x2_%) \
              bitcell_replica_frame bitcell_load_frame bitcell_dummy_frame \
              sense_amplifier precharge column_mux write_driver_latch output_latch column_slice \
              row_driver row_nand wordline_header predecoder row_periphery
SCHEMATICS := bitcell bitcell_frame bitcell_array2x2 sense_amplifier \
              bitcell_replica bitcell_load bitcell_dummy bitcell_replica_frame bitcell_load_frame bitcell_dummy_frame \
              precharge column_mux write_driver_latch output_latch column_slice \
              row_driver row_nand predecoder wordline_header row_periphery control sram16x16
BENCHES    := snm write offset sense setup_hold slice_write slice_read slice_standby wordline wakeup row_standby

GENERATORS := $(wildcard layout/lib/*.tcl layout/params/*.tcl) layout/build.tcl
SYMBOLS    := $(wildcard schematic/*.sym)

.PHONY: all layout netlist bench test unit signoff clean

all: layout netlist bench

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: build/layout.stamp

build/layout.stamp: $(GENERATORS)
	@mkdir -p build/mag build/gds
	cd build && $(MAGIC) ../layout/build.tcl </dev/null > layout.log 2>&1 || (tail -40 layout.log; exit 1)
	@for cell in $(LAYOUTS); do test -s build/gds/$$cell.gds || { echo "no GDS for $$cell"; exit 1; }; done
	@touch $@

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlist: $(SCHEMATICS:%=build/netlist/%.spice) build/netlist/sizes.stamp build/netlist/sense_amplifier.stamp \
         build/netlist/column.stamp build/netlist/row.stamp build/netlist/control.stamp build/netlist/macro.stamp \
         $(EDGES:%=build/netlist/bitcell_frame_%.spice) $(EDGES:%=build/netlist/bitcell_array2x2_%.spice)

# A netlist holds every schematic below it, so each one depends on all sheets
build/netlist/%.spice: schematic/%.sch $(wildcard schematic/*.sch) $(SYMBOLS) | build/xschem-home
	@mkdir -p build/netlist
	HOME=$(CURDIR)/build/xschem-home $(XSCHEM) --tcl 'set top_is_subckt 1' -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }

# The drawn bitcell must carry the sizes of its parameter file
build/netlist/sizes.stamp: build/netlist/bitcell.spice layout/params/bitcell.tcl schematic/resize.tcl layout/lib/bitcell.tcl layout/lib/params.tcl
	tclsh schematic/resize.tcl check build/netlist/bitcell.spice layout/params/bitcell.tcl
	@touch $@

# The committed sense amplifier schematic must be what its writer types out
build/netlist/sense_amplifier.stamp: schematic/sense_amplifier.sch schematic/sense_amplifier_write.tcl layout/params/sense_amp.tcl \
                                     layout/lib/sense_amp.tcl layout/lib/params.tcl
	tclsh schematic/sense_amplifier_write.tcl check schematic/sense_amplifier.sch
	@mkdir -p build/netlist
	@touch $@

# The committed column periphery schematics must be what their writer types
# out
build/netlist/column.stamp: schematic/column_write.tcl schematic/typeout.tcl layout/params/column.tcl layout/lib/params.tcl \
                            layout/lib/column.tcl layout/lib/mos.tcl layout/lib/geometry.tcl \
                            $(wildcard schematic/precharge.* schematic/column_mux.* schematic/write_driver_latch.* \
                                       schematic/output_latch.* schematic/column_slice.*)
	tclsh schematic/column_write.tcl check
	@mkdir -p build/netlist
	@touch $@

# The committed row periphery schematics must be what their writer types out
build/netlist/row.stamp: schematic/row_write.tcl schematic/typeout.tcl layout/params/row.tcl layout/lib/params.tcl \
                         layout/lib/row.tcl layout/lib/mos.tcl layout/lib/geometry.tcl \
                         $(wildcard schematic/row_driver.* schematic/row_nand.* schematic/predecoder.* \
                                    schematic/wordline_header.* schematic/row_periphery.*)
	tclsh schematic/row_write.tcl check
	@mkdir -p build/netlist
	@touch $@

# The committed control block schematics must be what their writer types out
build/netlist/control.stamp: schematic/control_write.tcl schematic/typeout.tcl layout/params/control.tcl \
                             layout/params/row.tcl layout/params/column.tcl layout/params/bitcell.tcl layout/lib/params.tcl \
                             $(wildcard schematic/control*.* schematic/write_replica*.* schematic/replica_column.* \
                                        schematic/dummy_row.*)
	tclsh schematic/control_write.tcl check
	@mkdir -p build/netlist
	@touch $@

# The committed macro schematic must be what its writer types out
build/netlist/macro.stamp: schematic/macro_write.tcl schematic/typeout.tcl layout/params/macro.tcl layout/lib/params.tcl \
                           schematic/sram16x16.sch schematic/sram16x16.sym
	tclsh schematic/macro_write.tcl check
	@mkdir -p build/netlist
	@touch $@

# Range-edge cells: the drawn cell's topology with the edge's sizes
build/netlist/bitcell_frame_%.spice: build/netlist/bitcell_frame.spice layout/params/bitcell_%.tcl schematic/resize.tcl layout/lib/bitcell.tcl layout/lib/params.tcl
	tclsh schematic/resize.tcl write $< layout/params/bitcell_$*.tcl $* > $@.tmp
	@mv $@.tmp $@

build/netlist/bitcell_array2x2_%.spice: build/netlist/bitcell_array2x2.spice layout/params/bitcell_%.tcl schematic/resize.tcl layout/lib/bitcell.tcl layout/lib/params.tcl
	tclsh schematic/resize.tcl write $< layout/params/bitcell_$*.tcl $* > $@.tmp
	@mv $@.tmp $@

bench: $(BENCHES:%=build/bench/%.spice)

.SECONDEXPANSION:

build/bench/%.spice: bench/$$*/$$*.sch $(wildcard schematic/*.sch) $(SYMBOLS) | build/xschem-home
	@mkdir -p build/bench
	HOME=$(CURDIR)/build/xschem-home $(XSCHEM) -o build/bench -N $*.spice bench/$*/$*.sch > build/bench/$*.log 2>&1
	@test -s $@ || { cat build/bench/$*.log; exit 1; }

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem-home:
	@mkdir -p $@/.xschem

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit signoff

unit: all
	tclsh tests/all.tcl

signoff: all
	$(SIGNOFF) -j $(JOBS)

clean:
	rm -rf build
