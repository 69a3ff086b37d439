# Write the GDS of a finished cell (UTGMC_CELL, found in UTGMC_IN) into UTGMC_OUT: regenerated,
# never committed. The area row reads its bounding box from the GDS (bbox.py, every layer).
set cell $::env(UTGMC_CELL)
addpath $::env(UTGMC_IN)
load $cell -silent
gds write [file join $::env(UTGMC_OUT) $cell.gds]
