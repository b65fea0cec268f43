set cell $env(CELL)
drc off
addpath mag
if {![file exists mag/$cell.mag]} {
    puts stderr "gds: there is no mag/$cell.mag"
    exit 1
}
load $cell -dereference

file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
