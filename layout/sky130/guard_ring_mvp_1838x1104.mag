magic
tech sky130A
timestamp 1797469712
<< checkpaint >>
rect -630 -630 1549 1182
<< mvpsubdiff >>
rect 0 546 919 552
rect 0 529 12 546
rect 907 529 919 546
rect 0 523 919 529
rect 0 510 29 523
rect 0 42 6 510
rect 23 42 29 510
rect 0 29 29 42
rect 890 510 919 523
rect 890 42 896 510
rect 913 42 919 510
rect 890 29 919 42
rect 0 23 919 29
rect 0 6 12 23
rect 907 6 919 23
rect 0 0 919 6
<< mvpsubdiffcont >>
rect 12 529 907 546
rect 6 42 23 510
rect 896 42 913 510
rect 12 6 907 23
<< locali >>
rect 4 529 12 546
rect 907 529 915 546
rect 6 510 23 529
rect 6 23 23 42
rect 896 510 913 529
rect 896 23 913 42
rect 4 6 12 23
rect 907 6 915 23
<< viali >>
rect 12 529 907 546
rect 6 42 23 510
rect 896 42 913 510
rect 12 6 907 23
<< metal1 >>
rect 3 546 916 549
rect 3 529 12 546
rect 907 529 916 546
rect 3 526 916 529
rect 3 510 26 526
rect 3 42 6 510
rect 23 42 26 510
rect 3 26 26 42
rect 893 510 916 526
rect 893 42 896 510
rect 913 42 916 510
rect 893 26 916 42
rect 3 23 916 26
rect 3 6 12 23
rect 907 6 916 23
rect 3 3 916 6
<< end >>
