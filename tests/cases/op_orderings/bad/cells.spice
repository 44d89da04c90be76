* two sources of 1 V and 2 V on one node: no operating point in any order
.subckt blk a b
v2 a b 2
r1 a b 1k
.ends blk
