# bench-eye layout build, run by src/bencheye/layout.py in the build folder with
#   magic -dnull -noconsole -rcfile <sky130A.magicrc> build.tcl
# after the driver has set `layout_dir` (this folder), `fault` (a script under faults/, or "")
# and `with_pex` (1: also extract R and C).
# It draws ctle_top, writes its .mag cells and GDS here, flattens a copy, runs the full DRC deck
# extracts the LVS netlist and the R+C netlist from it, runs the full DRC deck on it, and prints what it found on lines that start
# with BE_ (the driver reads them). Magic exits 0 on a Tcl error: the driver trusts only BE_DONE.

load ctle_top -silent
source [file join $layout_dir lib.tcl]
source [file join $layout_dir ctle_top.tcl]
if {$fault ne ""} {
    puts "BE_FAULT $fault"
    source [file join $layout_dir faults $fault]
}
select top cell
lassign [box values] bx0 by0 bx1 by1
puts "BE_BBOX [expr {$bx0 / 200.0}] [expr {$by0 / 200.0}] [expr {$bx1 / 200.0}] [expr {$by1 / 200.0}]"
writeall force
gds write ctle_top.gds

# the flattened copy: DRC and extraction see every shape at one level
flatten ctle_top_flat
load ctle_top_flat
select top cell

# LVS netlist
extract all
ext2spice lvs
ext2spice -o ctle_top_lvs.spice ctle_top_flat
# R+C netlist (skipped when with_pex is 0: Magic's resistance extraction dies on some shorted nets)
if {$with_pex} {
    extract do resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o ctle_top_pex.spice ctle_top_flat
}
# full DRC, after extraction (a DRC run first made Magic 8.3.629 drop resistors from the netlist)
drc style drc(full)
drc check
drc catchup
puts "BE_DRC [drc list count total]"
foreach {msg boxes} [drc listall why] { puts "BE_DRCWHY [llength $boxes] $msg" }
puts "BE_DONE"
quit -noprompt
