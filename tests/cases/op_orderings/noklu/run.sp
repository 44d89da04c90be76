* op-orderings case: a deck without the .options klu line
.include cells.spice
v1 in 0 1
x1 in 0 blk
.control
tran 1n 10n
.endc
.end
