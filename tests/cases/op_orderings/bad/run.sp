* op-orderings case: two sources at odds, never solved
.options klu pivrel=0.1
.include cells.spice
v1 in 0 1
x1 in 0 blk
.control
tran 1n 10n
.endc
.end
