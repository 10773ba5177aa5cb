* ladder: resistors and sources for the raw-file reader, three plots in one file
V1 in 0 DC 2 AC 1
R1 in mid 1k
R2 mid 0 3k
C1 mid 0 1n
I1 0 tap DC 1m
R3 tap 0 470

.control
op
print v(in) v(mid) v(tap) i(v1)
dc V1 0 2 0.5
print v(mid) i(v1)
ac dec 2 1k 1meg
print v(mid)
print i(v1)

* both forms hold all three plots back to back
write ladder.raw op1.all dc1.all ac1.all
set filetype=ascii
write ladder_ascii.raw op1.all dc1.all ac1.all
.endc
.end
