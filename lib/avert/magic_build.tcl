# Magic build of one emitted cell

# Read the cell name and its emitted script
if {![info exists env(AVERT_CELL)] || ![info exists env(AVERT_SRC)]} {
    puts stderr "magic_build: set AVERT_CELL and AVERT_SRC"
    exit 1
}
set cell $env(AVERT_CELL)
set script $env(AVERT_SRC)
set magdir [expr {[info exists env(AVERT_MAGDIR)] ? $env(AVERT_MAGDIR) : "build/mag"}]
set gdsdir [expr {[info exists env(AVERT_GDSDIR)] ? $env(AVERT_GDSDIR) : "build/gds"}]
file mkdir $magdir $gdsdir

# Load the shared layout package
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
if {[catch {package require avert::draw} message]} {
    puts stderr "magic_build: avert::draw: $message"
    exit 1
}

# Draw into a fresh cell
# Add the build folder to the search path only after the load, because load
# would otherwise open this cell's saved view from the last build.
drc off
load $cell -silent
addpath $magdir
box 0 0 0 0
if {[catch {source $script} message]} {
    puts stderr "magic_build: $script: $message"
    exit 1
}

# Write the views
# Save from inside the folder, because a path in save renames the cell
select top cell
set here [pwd]
set gdsdir [file normalize $gdsdir]
cd $magdir
save $cell
cd $here
gds write [file join $gdsdir $cell]
puts "magic_build: wrote [file join $gdsdir $cell].gds"
quit -noprompt
