# no_guard_ring: deliberate test bug. Deletes the guard ring's tap (p-tap and its contacts)
# from the built lim_stage, leaving its li and met1, and writes the .mag and GDS again.
# Run by signoff's fault check on its copy of the project, from the copy's root.
cd build/mag
load lim_stage
select top cell
erase psubdiff
erase psubdiffcont
save lim_stage
gds write ../gds/lim_stage.gds
quit -noprompt
