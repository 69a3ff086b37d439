magic
tech sky130A
timestamp 1797469712
<< checkpaint >>
rect -630 -630 1541 2700
<< psubdiff >>
rect 0 2064 911 2070
rect 0 2047 12 2064
rect 899 2047 911 2064
rect 0 2041 911 2047
rect 0 2028 29 2041
rect 0 42 6 2028
rect 23 42 29 2028
rect 0 29 29 42
rect 882 2028 911 2041
rect 882 42 888 2028
rect 905 42 911 2028
rect 882 29 911 42
rect 0 23 911 29
rect 0 6 12 23
rect 899 6 911 23
rect 0 0 911 6
<< psubdiffcont >>
rect 12 2047 899 2064
rect 6 42 23 2028
rect 888 42 905 2028
rect 12 6 899 23
<< locali >>
rect 4 2047 12 2064
rect 899 2047 907 2064
rect 6 2028 23 2047
rect 6 23 23 42
rect 888 2028 905 2047
rect 888 23 905 42
rect 4 6 12 23
rect 899 6 907 23
<< viali >>
rect 12 2047 899 2064
rect 6 42 23 2028
rect 888 42 905 2028
rect 12 6 899 23
<< metal1 >>
rect 3 2064 908 2067
rect 3 2047 12 2064
rect 899 2047 908 2064
rect 3 2044 908 2047
rect 3 2028 26 2044
rect 3 42 6 2028
rect 23 42 26 2028
rect 3 26 26 42
rect 885 2028 908 2044
rect 885 42 888 2028
rect 905 42 908 2028
rect 885 26 908 42
rect 3 23 908 26
rect 3 6 12 23
rect 899 6 908 23
rect 3 3 908 6
<< end >>
