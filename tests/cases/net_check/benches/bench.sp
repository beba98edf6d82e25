* net test: a deck around the bench include

.include bench.inc
vdd vdd 0 3.3
.end
