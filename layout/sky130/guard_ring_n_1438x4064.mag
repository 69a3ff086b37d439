magic
tech sky130A
timestamp 1797469712
<< checkpaint >>
rect -650 -650 1369 2682
<< nwell >>
rect -20 -20 739 2052
<< nsubdiff >>
rect 0 2026 719 2032
rect 0 2009 12 2026
rect 707 2009 719 2026
rect 0 2003 719 2009
rect 0 1990 29 2003
rect 0 42 6 1990
rect 23 42 29 1990
rect 0 29 29 42
rect 690 1990 719 2003
rect 690 42 696 1990
rect 713 42 719 1990
rect 690 29 719 42
rect 0 23 719 29
rect 0 6 12 23
rect 707 6 719 23
rect 0 0 719 6
<< nsubdiffcont >>
rect 12 2009 707 2026
rect 6 42 23 1990
rect 696 42 713 1990
rect 12 6 707 23
<< locali >>
rect 4 2009 12 2026
rect 707 2009 715 2026
rect 6 1990 23 2009
rect 6 23 23 42
rect 696 1990 713 2009
rect 696 23 713 42
rect 4 6 12 23
rect 707 6 715 23
<< viali >>
rect 12 2009 707 2026
rect 6 42 23 1990
rect 696 42 713 1990
rect 12 6 707 23
<< metal1 >>
rect 3 2026 716 2029
rect 3 2009 12 2026
rect 707 2009 716 2026
rect 3 2006 716 2009
rect 3 1990 26 2006
rect 3 42 6 1990
rect 23 42 26 1990
rect 3 26 26 42
rect 693 1990 716 2006
rect 693 42 696 1990
rect 713 42 716 1990
rect 693 26 716 42
rect 3 23 716 26
rect 3 6 12 23
rect 707 6 716 23
rect 3 3 716 6
<< end >>
