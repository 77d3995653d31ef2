# ---------------------------------------------------------------------------
# extract.tcl   Magic capacitance extraction of one cell
# ---------------------------------------------------------------------------
#
# sunode runs this in a scratch folder holding a copy of CELL.mag, with the
# cell in SUNODE_CELL and the file to write in SUNODE_NETLIST. Magic reads
# stdin to its end after a Tcl error and exits 0, so the last line printed
# tells sunode that the script finished.

proc fail {message} {
    puts stderr "sunode-extract: $message"
    exit 1
}

foreach name {SUNODE_CELL SUNODE_NETLIST} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set cell    $::env(SUNODE_CELL)
set netlist $::env(SUNODE_NETLIST)

if {[tech name] ne "sky130A"} {
    fail "technology is [tech name], not sky130A"
}

# Layout
if {![file readable $cell.mag]} {
    fail "no layout $cell.mag"
}
if {[catch {load $cell -silent} error]} {
    fail "loading $cell.mag: $error"
}
if {[cellname list self] ne $cell} {
    fail "$cell.mag did not load as $cell"
}

# Extraction with coupling capacitance and no resistance
#
# Options are only switched on here, never off. In Magic 8.3.629,
# `extract no all` followed by `extract do capacitance` and `extract do
# coupling` gave dfrtp_4 net totals 70 to 400 times too large.
extract do capacitance
extract do coupling
extract do adjust
if {[catch {extract all} error]} {
    fail "extracting $cell: $error"
}
if {![file exists $cell.ext]} {
    fail "Magic wrote no $cell.ext"
}

# Netlist: flat, ports in the layout's port order, every capacitor kept
ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh infinite
if {[catch {ext2spice -o $netlist} error]} {
    fail "writing $netlist: $error"
}
if {![file exists $netlist]} {
    fail "ext2spice wrote no $netlist"
}
puts stdout "sunode-extract: wrote $netlist"
quit -noprompt
