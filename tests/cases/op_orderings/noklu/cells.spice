* divider: the operating point exists in every instance order
.subckt blk a b
r1 a m 1k
r2 m b 1k
r3 m b 2k
.ends blk
