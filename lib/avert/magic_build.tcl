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

# Draw into a fresh cell
drc off
load $cell -silent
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
