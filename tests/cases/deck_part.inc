* part of the test deck
.options method=trap trtol=50 rshunt=1e9
r1 supply 0 1k
