# open_tail: deliberate test bug. Opens S1's tail current source in the built layout: the metal-1 stubs
# that tie the tail's sources up to the p-tap ring (VSS) are cut just above the device, so its sources float
# and S1 carries no current (design review R6). Writes the GDS of s1_stage and of lim_amp again from the edited
# cell in memory; the .mag files are left as they are (lim_amp.mag names its parts' folder by the absolute path
# of the tree that built it, which in a copy of the project is the original's). Run by signoff's fault check on
# its copy of the project, from the copy's root.
# signoff builds both open_tail faults at once and both load the original's s1_stage.mag, so Magic's file
# locks are turned off. With them the second build opens the cell read-only and cuts nothing.
locking disable
cd build/mag
units microns
snap internal
load lim_amp
load s1_stage
# the tail's outline, from its instance; the source stubs cross the band 50..350 nm above it, where
# s1_stage draws no other metal 1 (gauge/layout/lim_stage.py: sources up to the ring)
select cell tail
set outline [box values]
select clear
if {[llength $outline] != 4 || [lindex $outline 2] <= [lindex $outline 0]} {
    puts stderr "open_tail: no instance named tail in s1_stage"
    exit 1
}
set x0 [lindex $outline 0]
set x1 [lindex $outline 2]
set y1 [lindex $outline 3]
box values $x0 [expr {$y1 + 0.05}] $x1 [expr {$y1 + 0.35}]
select area metal1
if {[lindex [what -list] 0] eq ""} {
    puts stderr "open_tail: no metal 1 over s1_stage's tail sources"
    exit 1
}
select clear
erase metal1

# the cut must have taken
select area metal1
if {[lindex [what -list] 0] ne ""} {
    puts stderr "open_tail: metal 1 over s1_stage's tail sources is still there (cell not editable?)"
    exit 1
}
select clear
gds write ../gds/s1_stage.gds
load lim_amp
gds write ../gds/lim_amp.gds
puts "open_tail: cut the metal 1 over s1_stage's tail sources ($x0 $y1 .. $x1)"
quit -noprompt
