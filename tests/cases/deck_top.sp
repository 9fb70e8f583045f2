title line of a test deck
.include deck_part.inc
vsupply supply 0 1.2
.control
tran 1n 31u
.endc
.end
