magic
tech sky130A
timestamp 1797469712
<< checkpaint >>
rect -650 -650 1573 2088
<< nwell >>
rect -20 -20 943 1458
<< nsubdiff >>
rect 0 1432 923 1438
rect 0 1415 12 1432
rect 911 1415 923 1432
rect 0 1409 923 1415
rect 0 1396 29 1409
rect 0 42 6 1396
rect 23 42 29 1396
rect 0 29 29 42
rect 894 1396 923 1409
rect 894 42 900 1396
rect 917 42 923 1396
rect 894 29 923 42
rect 0 23 923 29
rect 0 6 12 23
rect 911 6 923 23
rect 0 0 923 6
<< nsubdiffcont >>
rect 12 1415 911 1432
rect 6 42 23 1396
rect 900 42 917 1396
rect 12 6 911 23
<< locali >>
rect 4 1415 12 1432
rect 911 1415 919 1432
rect 6 1396 23 1415
rect 6 23 23 42
rect 900 1396 917 1415
rect 900 23 917 42
rect 4 6 12 23
rect 911 6 919 23
<< viali >>
rect 12 1415 911 1432
rect 6 42 23 1396
rect 900 42 917 1396
rect 12 6 911 23
<< metal1 >>
rect 3 1432 920 1435
rect 3 1415 12 1432
rect 911 1415 920 1432
rect 3 1412 920 1415
rect 3 1396 26 1412
rect 3 42 6 1396
rect 23 42 26 1396
rect 3 26 26 42
rect 897 1396 920 1412
rect 897 42 900 1396
rect 917 42 920 1396
rect 897 26 920 42
rect 3 23 920 26
rect 3 6 12 23
rect 911 6 920 23
rect 3 3 920 6
<< end >>
