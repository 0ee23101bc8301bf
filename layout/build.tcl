# layout/build.tcl: builds cell $CELL from the generated script $TCL into build/mag and build/gds
# run by `make layout` as magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/build.tcl;
# $BUILD moves the output folder (default build); any error exits non-zero and leaves
# neither $BUILD/gds/$CELL.gds nor $BUILD/mag/$CELL.mag behind

# the views this run writes; none may outlive a failed run, old or half written
set views {}

proc fail {message} {
    puts stderr "build.tcl: error: $message"
    foreach view $::views {
        if {[catch {file delete -force $view} why]} {
            puts stderr "build.tcl: error: cannot remove $view: $why"
        }
    }
    exit 1
}

# Magic and the kit's generators report most errors on stderr and go on: watch it
namespace eval stderr_watch {
    variable seen ""
    proc initialize {handle mode} { return {initialize finalize write} }
    proc finalize {handle} {}
    proc write {handle buffer} {
        variable seen
        append seen $buffer
        return $buffer
    }
    namespace export initialize finalize write
    namespace ensemble create
}

proc checked {what script} {
    set ::stderr_watch::seen ""
    chan push stderr ::stderr_watch
    set failed [catch {uplevel #0 $script} message]
    chan pop stderr
    if {$failed} { fail "$what: $message" }
    if {[string trim $::stderr_watch::seen] ne ""} {
        fail "$what: Magic reported: [string trim $::stderr_watch::seen]"
    }
}

proc build {} {
    global cell script out
    if {![file readable $script]} { fail "no script $script" }
    if {[lsearch [cellname list allcells] $cell] >= 0} { fail "$cell is already loaded" }

    # subcells that the script places come from the views built before it
    path search [concat [file normalize $out/mag] [path search]]
    # a new cell (Magic says on stderr that no file held it), then the generated script
    load $cell
    checked "$script" { source $script }
    load $cell
    select top cell
    select clear

    # Magic's own rules, for the log; signoff judges
    drc catchup
    drc check
    drc catchup
    puts "build.tcl: $cell has [drc list count total] Magic DRC errors"
    foreach {why boxes} [drc listall why] {
        puts "build.tcl: drc: $why: [llength $boxes] at [lrange $boxes 0 2]"
    }

    # views: the cell and its generated devices in $out/mag, the GDS in $out/gds
    set gds [lindex $::views 0]
    set mag [lindex $::views 1]
    checked "gds write" { gds write [lindex $::views 0] }
    if {![file exists $gds] || [file size $gds] == 0} { fail "Magic wrote no $gds" }
    set ::cells_to_write [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    set here [pwd]
    cd [file dirname $mag]
    checked "writeall" { writeall force {*}$::cells_to_write }
    cd $here
    if {![file exists $mag] || [file size $mag] == 0} { fail "Magic wrote no $mag" }
    puts "build.tcl: wrote $gds"
}

foreach var {CELL TCL} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { fail "$var is not set" }
}
set cell $::env(CELL)
set script $::env(TCL)
set out [expr {[info exists ::env(BUILD)] && $::env(BUILD) ne "" ? $::env(BUILD) : "build"}]

# the old views go before anything is read or written
set views [list [file normalize $out/gds/$cell.gds] [file normalize $out/mag/$cell.mag]]
foreach view $views {
    if {[catch {file delete -force $view} why]} { fail "cannot remove the old $view: $why" }
}
if {[catch {file mkdir $out/mag $out/gds} why]} { fail "cannot make $out/mag and $out/gds: $why" }

# an uncaught Tcl error would end in Magic's prompt, which exits 0 on a closed stdin
if {[catch {build} why]} { fail $why }
quit -noprompt
