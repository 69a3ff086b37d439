# Write the GDS of a finished cell (UTGMC_CELL, found in UTGMC_IN) into UTGMC_OUT: regenerated,
# never committed. Also prints the cell's bounding box in um (the area row reads it).
set cell $::env(UTGMC_CELL)
addpath $::env(UTGMC_IN)
load $cell -silent
select top cell
set bb [box values]
# box values reads internal units (5 nm at this cell's magscale)
set s [expr {0.005}]
set f [open [file join $::env(UTGMC_OUT) $cell.bbox] w]
puts $f [format "x0 %.3f\ny0 %.3f\nx1 %.3f\ny1 %.3f" {*}[lmap v $bb {expr {$v * $s}}]]
close $f
gds write [file join $::env(UTGMC_OUT) $cell.gds]
