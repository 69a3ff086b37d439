magic
tech sky130A
timestamp 1797469712
<< checkpaint >>
rect -650 -650 1369 1730
<< nwell >>
rect -20 -20 739 1100
<< nsubdiff >>
rect 0 1074 719 1080
rect 0 1057 12 1074
rect 707 1057 719 1074
rect 0 1051 719 1057
rect 0 1038 29 1051
rect 0 42 6 1038
rect 23 42 29 1038
rect 0 29 29 42
rect 690 1038 719 1051
rect 690 42 696 1038
rect 713 42 719 1038
rect 690 29 719 42
rect 0 23 719 29
rect 0 6 12 23
rect 707 6 719 23
rect 0 0 719 6
<< nsubdiffcont >>
rect 12 1057 707 1074
rect 6 42 23 1038
rect 696 42 713 1038
rect 12 6 707 23
<< locali >>
rect 4 1057 12 1074
rect 707 1057 715 1074
rect 6 1038 23 1057
rect 6 23 23 42
rect 696 1038 713 1057
rect 696 23 713 42
rect 4 6 12 23
rect 707 6 715 23
<< viali >>
rect 12 1057 707 1074
rect 6 42 23 1038
rect 696 42 713 1038
rect 12 6 707 23
<< metal1 >>
rect 3 1074 716 1077
rect 3 1057 12 1074
rect 707 1057 716 1074
rect 3 1054 716 1057
rect 3 1038 26 1054
rect 3 42 6 1038
rect 23 42 26 1038
rect 3 26 26 42
rect 693 1038 716 1054
rect 693 42 696 1038
rect 713 42 716 1038
rect 693 26 716 42
rect 3 23 716 26
rect 3 6 12 23
rect 707 6 716 23
rect 3 3 716 6
<< end >>
